library (a) {
    cell (x) {
        index_1 ("1", ) ;
    }
}
