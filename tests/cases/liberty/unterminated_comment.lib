library (comment) {
    time_unit : "1ns";
    /* opened and never closed
    cell (inv) {
        area : 5.0;
    }
}
