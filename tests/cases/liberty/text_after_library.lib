library (after) {
    time_unit : "1ns";
}
cell (inv) {
}
