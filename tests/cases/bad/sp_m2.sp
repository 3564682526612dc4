* m=2 would halve R2: a parameter the reader does not apply is an error, not ignored
.subckt n a b
R1 a m 10
R2 m b 20 m=2
C1 m 0 1f
C2 b 0 2f
.ends n
