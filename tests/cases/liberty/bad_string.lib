library (a) {
    cell (x) {
        pin (A) {
            function : "A&B ;
        }
    }
}
