* a capacitor between two nodes of the net (not to ground) stays a capacitor
.subckt fc a b c
R1 a m 100
R2 m b 200
R3 m c 300
C1 m 0 10f
C2 b c 20f
C3 c 0 5f
.ends fc
