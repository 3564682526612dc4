* a VCCS of infinite transconductance
.subckt n a b c
R1 a b 10
R2 b c 10
C1 c 0 1f
G1 b 0 c 0 inf
.ends n
