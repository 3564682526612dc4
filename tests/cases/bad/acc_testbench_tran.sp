* a full testbench: analyses, .print, .end, and text after .end that is not SPICE at all
Vin in 0 PULSE(0 1.8 0 10p 10p 1n 2n)
Xdut in o1 o2 tb2
.subckt tb2 drv s1 s2
R1 drv m 100
R2 m s1 200
R3 m s2 300
C1 m 0 10f
C2 s1 0 20f
C3 s2 0 5f
.ends tb2
.tran 1p 2n
.print tran v(o1) v(o2)
.end
this text after .end is not part of the deck
R1 a b ?
