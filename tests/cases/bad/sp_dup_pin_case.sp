* pins a and A are one node in SPICE: a pin listed twice
.subckt n a b A
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
