* pin c hangs on a capacitor only: no resistor path to the driver a
.subckt n a b c
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 2f
C3 c 0 3f
.ends n
