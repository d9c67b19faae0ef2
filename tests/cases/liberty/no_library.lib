/* a cell on its own */
cell (inv) {
    area : 5.0;
}
