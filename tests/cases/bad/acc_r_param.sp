* r= value form and the neutral parameters m=1 and tc1=0 are read as plain values
.subckt rp a b c
R1 a m r=100
R2 m b 200 m=1
R3 m c 300 tc1=0 tc2=0
C1 m 0 10f m=1
C2 b 0 20f
C3 c 0 5f
.ends rp
