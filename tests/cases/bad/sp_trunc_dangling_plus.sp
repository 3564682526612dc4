* ends with a dangling '+': the value of C2 never came
.subckt n a b
R1 a m 10
R2 m b 20
C1 m 0 1f
C2 b 0
+
