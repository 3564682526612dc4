/* Hand-written fixture of the generic syntax: comments, continuations, quoted strings over
   lines, complex attributes, a group's '{' on the next line, a missing ';'. */
library (good) {
    capacitive_load_unit (1, "pf") ;
    comment : "two \
lines" ;
    define (clk_width, library, string);
    lu_table_template (t2)
    {
        index_1 ("1, 2");
    }
    cell ("skip_me") { area : 9 ; pin (Z) { direction : "}" ; } /* } */ }
    cell (c1) {
        area : 2.5
        pin (A, B) { direction : input ; capacitance : 0.001 ; }
        pin (Y) {
            direction : output ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                when : "B" ;
                cell_rise (t2) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, \
                              0.02") ;
                    values ("1.0, 2.0", \
                            "3.0, 4e-1") ;
                }
                cell_fall (scalar) { values ("0.5") ; }
            }
        }
    }
}
