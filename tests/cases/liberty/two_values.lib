library (value) {
    cell (inv) {
        area : 5.0 6.0;
    }
}
