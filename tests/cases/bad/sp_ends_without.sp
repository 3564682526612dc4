* .ends without any .subckt
R1 a m 10
.ends n
.subckt n a b
R1 a b 10
C1 b 0 1f
.ends n
