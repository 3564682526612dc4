* R2 is 0 ohm (line 4)
.subckt n a b
R1 a m 10
R2 m b 0
C1 b 0 1f
.ends
