library (unclosed) {
    time_unit : "1ns";
    cell (open_cell) {
        area : 5.0;
        pin (A) {
            direction : input;
        }
}
