* a parameter expression is not a number the reader evaluates
.subckt n a b
R1 a m {rval}
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
