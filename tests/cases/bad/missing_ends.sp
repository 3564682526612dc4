* the subckt on line 2 never ends
.subckt n a b
R1 a b 10
C1 b 0 1f
