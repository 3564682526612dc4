* L1 a-0, L2 b-0, L3 a-b: a loop of inductors only through ground; L3 closes it
.subckt n a b
R1 a b 10
L1 a 0 1n
C1 b 0 1f
L2 b 0 2n
L3 a b 3n
.ends n
