/* made-up values for the read-back tests: a two-input multiplexer whose select
   pin has one timing group and one power group of each sense */
library ("readback_nonunate") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("mux2i") {
        cell_leakage_power : 0.0031;
        pin ("A0") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.0022;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.0043;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.101, 0.102, 0.103", "0.104, 0.105, 0.106");
                }
                cell_fall (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.111, 0.112, 0.113", "0.114, 0.115, 0.116");
                }
                rise_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.121, 0.122, 0.123", "0.124, 0.125, 0.126");
                }
                fall_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.131, 0.132, 0.133", "0.134, 0.135, 0.136");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A0&!A1";
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.201, 0.202, 0.203", "0.204, 0.205, 0.206");
                }
                cell_fall (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.211, 0.212, 0.213", "0.214, 0.215, 0.216");
                }
                rise_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.221, 0.222, 0.223", "0.224, 0.225, 0.226");
                }
                fall_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.231, 0.232, 0.233", "0.234, 0.235, 0.236");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A0&A1";
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.301, 0.302, 0.303", "0.304, 0.305, 0.306");
                }
                cell_fall (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.311, 0.312, 0.313", "0.314, 0.315, 0.316");
                }
                rise_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.321, 0.322, 0.323", "0.324, 0.325, 0.326");
                }
                fall_transition (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.331, 0.332, 0.333", "0.334, 0.335, 0.336");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power (power_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0041, 0.0042, 0.0043", "0.0044, 0.0045, 0.0046");
                }
                fall_power (power_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0051, 0.0052, 0.0053", "0.0054, 0.0055, 0.0056");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power (power_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0061, 0.0062, 0.0063", "0.0064, 0.0065, 0.0066");
                }
                fall_power (power_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0071, 0.0072, 0.0073", "0.0074, 0.0075, 0.0076");
                }
            }
        }
    }
}
