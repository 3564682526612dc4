* 1e-400 underflows a double (it would silently become 0)
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 1e-400
.ends n
