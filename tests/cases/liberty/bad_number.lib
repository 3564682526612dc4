library (a) {
    cell (x) {
        pin (A) {
            capacitance : 0.0x1 ;
        }
    }
}
