library (short) {
    cell (inv) {
        pin (Y) {
            timing () {
                cell_rise (delay_2x2) {
                    values ("0.020, 0.030", \
