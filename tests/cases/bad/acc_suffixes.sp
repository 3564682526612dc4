* scale suffixes and unit names, one per branch of a star (a sink's Elmore is its R times its C):
* 1kohm 10fF, 2meg 1e3a, 25mil 20n, 1MEGohm 3FF, 1000M (M is milli) 0.5pF
.subckt units a b c d e f
R1 a b 1kohm
C1 b 0 10fF
R2 a c 2meg
C2 c 0 1e3a
R3 a d 25mil
C3 d 0 20n
R4 a e 1MEGohm
C4 e 0 3FF
R5 a f 1000M
C5 f 0 0.5pF
.ends units
