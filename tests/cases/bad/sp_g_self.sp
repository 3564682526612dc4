* a VCCS whose output nodes are one node (B and b fold together)
.subckt n a b c
R1 a b 10
R2 b c 10
C1 c 0 1f
G1 b B c 0 1m
.ends n
