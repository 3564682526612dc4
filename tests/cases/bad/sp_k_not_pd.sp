* three inductors pairwise k = 0.9, 0.9, -0.9: each |k| < 1 but the inductance matrix is
* not positive definite; the error is at the group's last K (line 6), one K comes before the L lines
.subckt n a b c d
K12 L1 L2 0.9
K13 L1 L3 0.9
K23 L2 L3 -0.9
L1 a m 1n
L2 m b 2n
L3 m c 3n
R1 m d 50
C1 d 0 1f
.ends n
