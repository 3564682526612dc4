* the bad value sits on the '+' continuation line (line 4), not on the element's first line
.subckt n a b
R1 a m
+ 1.2.3k
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
