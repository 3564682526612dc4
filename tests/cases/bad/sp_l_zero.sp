* L = 0 is a short, not an inductor: rejected at its line
.subckt n a b
R1 a m 10
L1 m b 0
C1 b 0 1f
.ends n
