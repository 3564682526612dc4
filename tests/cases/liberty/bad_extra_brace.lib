library (a) {
    cell (x) { area : 1 ; }
}
}
