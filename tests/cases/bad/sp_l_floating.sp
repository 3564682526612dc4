* x and y hang together on an inductor but reach no pin and no ground: floating
.subckt n a b
R1 a m 10
L1 m b 1n
C1 b 0 1f
Lx x y 1n
Cx x 0 1f
Cy y b 1f
.ends n
