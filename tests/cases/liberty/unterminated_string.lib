library (unterminated) {
    cell (inv) {
        pin (Y) {
            function : "!A;
            direction : output;
        }
    }
}
