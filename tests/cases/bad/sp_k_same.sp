* K names one inductor twice (l1 is L1: names fold case)
.subckt n a b
K1 L1 l1 0.5
L1 a m 1n
L2 m b 1n
R1 m 0 50
.ends n
