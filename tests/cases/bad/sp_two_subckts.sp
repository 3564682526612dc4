* two subckts: -net picks one (case-insensitively, as ngspice); an unknown -net is an error
.subckt first a b
R1 a b 10
C1 b 0 1f
.ends first
.subckt second a b
R1 a m 20
R2 m b 30
C1 m 0 2f
C2 b 0 4f
.ends second
