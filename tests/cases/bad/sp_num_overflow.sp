* 1e400 overflows a double
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1e400
C2 b 0 2f
.ends n
