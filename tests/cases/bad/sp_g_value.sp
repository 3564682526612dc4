* a behavioural VCCS (VALUE=): only the linear 4-node form is read
.subckt n a b c
R1 a b 10
R2 b c 10
C1 c 0 1f
G1 b 0 VALUE={V(c)*1m}
.ends n
