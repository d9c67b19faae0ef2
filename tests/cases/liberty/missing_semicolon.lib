library (semicolon) {
    cell (inv) {
        area : 5.0
        cell_leakage_power : 0.0031;
    }
}
