* R1 and r1 are one name (ngspice folds case): a duplicate element, which ngspice refuses
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
r1 m b 30
C2 b 0 2f
.ends n
