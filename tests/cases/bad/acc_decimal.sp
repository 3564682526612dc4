* 08 is eight, 010 is ten, 0100 is a hundred: SPICE numbers are decimal (no octal)
.subckt dec a b c
R1 a m 08
R2 m b 010
R3 m c 0100
C1 m 0 010f
C2 b 0 08f
C3 c 0 0.5f
.ends dec
