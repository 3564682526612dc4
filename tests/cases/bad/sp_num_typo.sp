* 10pz: a scale suffix followed by a word that is no unit is a typo, not 10p
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0 10pz
.ends n
