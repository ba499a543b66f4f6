/* a small library for the reader tests:
   comments, line continuations, simple and complex attributes */
library (small) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0.0);
    nom_voltage : 1.8; /* trailing comment */
    cell ("cell_a") {
        area : 3.7536;
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, \
                              0.01, 0.1");
                    values ("0.011, 0.022, 0.033", \
                            "0.044, 0.055, 0.066");
                }
            }
        }
    }
    cell (cell_b) {
        area : 5;
    }
}
