library (value) {
    cell (inv) {
        area : ;
    }
}
