* k = -1.2: above 1 in magnitude
.subckt n a b
L1 a m 1n
L2 m b 1n
R1 m 0 50
K1 L1 L2 -1.2
.ends n
