library ("own") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, pf);
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__buf_8") {
        cell_leakage_power : 0.00335;
        leakage_power () {
            value : 0.0040;
            when : "!A";
        }
        leakage_power () {
            value : 0.0027;
            when : "A";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0022;
        }
        pin ("X") {
            direction : output;
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power (power_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0105, 0.0115, 0.012", "0.013, 0.013, 0.013", "0.021, 0.022, 0.023");
                }
                fall_power (power_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.006, 0.006, 0.0063");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0002;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0003;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0004;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0054;
            when : "A&B";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.002, 0.002", "0.003, 0.003");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.001, 0.001", "0.001, 0.001");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.002, 0.002", "0.003, 0.003");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.001, 0.001", "0.001, 0.001");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__made_up_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.001;
        }
    }
}
