library (a) {
    cell (x) {
        pin (A) direction : input ;
    }
}
