* two lines coupled by K and C, with a VCCS (reader level, tests/parse.test)
.subckt bus a1 b1 a2 b2
K12 L1 l2 0.3
R1 a1 m1 10
L1 m1 x1 1.5n
L3 x1 b1 300pH
C1 b1 0 10f
R2 a2 m2 20
L2 m2 b2 2nH
C2 b2 0 10f
Cc b1 b2 5f
K23 L2 L3
+ -0.1
L4 b1 t 1e-9
Ct t 0 1f
L5 a2 q l=4n m=1
Rq q b2 5
K45 l4 L5 0
G1 t 0 ctl 0 -1m
.ends bus
