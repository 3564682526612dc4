* zero-value capacitors (to ground and between nodes) are legal and add nothing
.subckt z a b
R1 a m 100
R2 m b 200
C1 m 0 0
C2 b 0 20f
C3 m b 0f
.ends z
