* 1e305t = 1e317: the scale suffix pushes a finite mantissa past a double
.subckt n a b
R1 a m 10
R2 m b 1e305t
C1 m 0 1f
C2 b 0 2f
.ends n
