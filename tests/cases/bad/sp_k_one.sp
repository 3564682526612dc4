* k = 1: a perfect coupling makes the inductance matrix singular
.subckt n a b
L1 a m 1n
L2 m b 1n
R1 m 0 50
K1 L1 L2 1
.ends n
