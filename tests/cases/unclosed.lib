library (small) {
    time_unit : "1ns";
    cell ("cell_a") {
        area : 3.7536;
        pin (A) {
            direction : input;
        }
}
