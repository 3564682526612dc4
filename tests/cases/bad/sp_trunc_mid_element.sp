* truncated in the middle of a subckt: the last element lost its nodes and value, .ends is gone
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b