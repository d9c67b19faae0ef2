library (repeat) {
    cell (inv) {
        area : 5.0;
        cell_leakage_power : 0.0031;
        area : 5.0;
    }
}
