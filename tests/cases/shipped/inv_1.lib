library ("t") {
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    voltage_unit : "1V";
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.00144785;
        leakage_power () {
            value : 0.0001958;
            when : "!A";
        }
        leakage_power () {
            value : 0.0027;
            when : "A";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
