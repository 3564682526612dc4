* a .subckt opened inside an unfinished one (names both lines)
.subckt n a b
R1 a m 10
R2 m b 20
.subckt inner x y
R1 x y 1
.ends inner
.ends n
