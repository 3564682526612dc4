cell (x) {
    area : 1 ;
}
