* node x (line 5) hangs on a capacitor only
.subckt n a b
R1 a b 10
C1 b 0 1f
C2 b x 1f
C3 x 0 1f
.ends
