library (across) {
    cell (inv) {
        pin (Y) {
            function : "!A
";
        }
    }
}
