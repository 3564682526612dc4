* K names a resistor
.subckt n a b
L1 a m 1n
R2 m b 10
R1 m 0 50
K1 L1 R2 0.5
.ends n
