* .end comes before the subckt's .ends: the subckt is unfinished (what follows .end is not read)
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
.end
C2 b 0 2f
.ends n
