library ("kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__buf_8") {
        leakage_power () {
            value : 0.0108;
            when : "A";
        }
        leakage_power () {
            value : 0.0038;
            when : "A'";
        }
        cell_leakage_power : 0.0073;
        pin ("A") {
            capacitance : 0.0020;
            direction : "input";
            rise_capacitance : 0.0024;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05, 0.1");
                    values ("0.00238, -0.077, -0.158", "0.00438, -0.075, -0.156");
                }
                related_pin : "A";
                rise_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05, 0.1");
                    values ("0.01162, 0.091, 0.172", "0.02162, 0.101, 0.182");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0002;
            when : "!(A|B)";
        }
        leakage_power () {
            value : 0.0003;
            when : "A'B";
        }
        leakage_power () {
            value : 0.0054;
            when : "B A";
        }
        leakage_power () {
            value : 0.0010;
            when : "A";
        }
        pin ("A") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.00362, 0.164", "0.00462, 0.165");
                }
                fall_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("-0.00062, -0.161", "-0.00062, -0.161");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("0.00362, 0.164", "0.00462, 0.165");
                }
                fall_power ("power_outputs") {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.1");
                    values ("-0.00062, -0.161", "-0.00062, -0.161");
                }
            }
        }
    }
}
