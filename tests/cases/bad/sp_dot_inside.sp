* a dot command inside the subckt: not an RC element
.subckt n a b
R1 a m 10
.param r2=20
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
