library (a) {
    cell (x) {
        area : 1.0 2.0 ;
    }
}
