* a '+' continuation with nothing before it but this comment
+ R9 a b 10
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
