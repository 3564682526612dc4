* C1 has a value that is not a number (line 4)
.subckt n a b
R1 a b 10
C1 b 0 1.2.3f
.ends
