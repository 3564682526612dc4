* M and m are one node (case folds): an inductor from a node to itself
.subckt n a b
R1 a m 10
L1 M m 1n
R2 m b 10
C1 b 0 1f
.ends n
