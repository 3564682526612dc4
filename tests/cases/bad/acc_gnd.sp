* ground as 0, gnd and GND, on either side of a capacitor
.subckt g a b c
R1 a m 100
R2 m b 200
R3 m c 300
C1 m gnd 10f
C2 GND b 20f
C3 c 0 5f
C4 0 m 1f
.ends g
