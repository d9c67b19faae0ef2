library (stray) {
    time_unit : "1ns";
    cell (inv) {
        area : 5.0;;
    }
}
