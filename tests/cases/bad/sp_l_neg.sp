* a negative inductor: rejected (even in a reduced deck, where R and C may be negative)
.subckt n a b
R1 a m 10
L1 m b
+ -1n
C1 b 0 1f
.ends n
