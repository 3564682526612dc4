* subckt parameters: not an RC net the reader evaluates
.subckt n a b params: r=10
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
