library (a) {
    time_unit : "1ns" ;
    /* open comment
    cell (x) { area : 1 ; }
}
