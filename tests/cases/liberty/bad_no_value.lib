library (a) {
    cell (x) {
        area : ;
    }
}
