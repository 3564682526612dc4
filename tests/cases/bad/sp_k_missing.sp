* K names an inductor that is not in the subckt (L9 is in another one)
.subckt n a b
L1 a m 1n
L2 m b 1n
R1 m 0 50
K1 L1 L9 0.5
.ends n
.subckt other x y
L9 x y 1n
.ends other
