* 0x10 is not a SPICE number: SPICE has no hex (ngspice would read 0 and drop 'x10')
.subckt n a b
R1 a m 0x10
R2 m b 20
C1 m 0 1f
C2 b 0 2f
.ends n
