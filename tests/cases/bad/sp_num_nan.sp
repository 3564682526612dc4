* NaN is not a value
.subckt n a b
R1 a m 10
R2 m b NaN
C1 m 0 1f
C2 b 0 2f
.ends n
