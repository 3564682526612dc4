* GND is ground (case folded): it cannot be a pin
.subckt n a GND
R1 a m 10
C1 m 0 1f
.ends n
