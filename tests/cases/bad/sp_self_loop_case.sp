* m and M are one node: R3 connects a node to itself
.subckt n a b
R1 a m 10
R2 m b 20
R3 m M 5
C1 m 0 1f
C2 b 0 2f
.ends n
