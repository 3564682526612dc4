* K2 couples the pair K1 already couples (in the other order)
.subckt n a b
L1 a m 1n
L2 m b 1n
R1 m 0 50
K1 L1 L2 0.5
K2 l2 l1 0.2
.ends n
