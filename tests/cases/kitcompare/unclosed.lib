library ("garbled") {
    capacitive_load_unit (1.0, pf);
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.002;
        }
