/* the three-state read-back case with one garbled entry in the disable group:
   the read-back must fail and name the group */
library ("readback_garbled") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("ebufn") {
        cell_leakage_power : 0.0052;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.0061;
        }
        pin ("Z") {
            direction : output;
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.0087;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.101, 0.102", "0.103, 0.104", "0.105, 0.106");
                }
                cell_fall (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.111, 0.112", "0.113, 0.114", "0.115, 0.116");
                }
                rise_transition (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.121, 0.122", "0.123, 0.124", "0.125, 0.126");
                }
                fall_transition (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.131, 0.132", "0.133, 0.134", "0.135, 0.136");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.201, 0.202", "0.203, 0.204", "0.205, 0.206");
                }
                cell_fall (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.211, 0.212", "0.213, 0.214", "0.215, 0.216");
                }
                rise_transition (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.221, 0.222", "0.223, 0.224", "0.225, 0.226");
                }
                fall_transition (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.231, 0.232", "0.233, 0.234", "0.235, 0.236");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.301, 0.302", "0.303, 0.304", "0.305, 0.306");
                }
                cell_fall (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.311, 0.312", "0.3l3, 0.314", "0.315, 0.316");
                }
                rise_transition (scalar) {
                    values ("0.0007");
                }
                fall_transition (scalar) {
                    values ("0.0009");
                }
            }
        }
    }
}
