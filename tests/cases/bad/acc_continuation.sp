* '+' continuations: pins and values on following lines, a comment line and an empty '+' between
.subckt cont a
+ b c
R1 a m
* a comment line between a line and its continuation
+ 100
R2 m b 200
R3 m
+  c
+  300
C1 m 0 10f
C2 b 0
+
+ 20f
C3 c 0 5f
.ends cont
