* a device the reader does not model (a diode): rejected, naming line 4
.subckt n a b
R1 a b 10
D1 a b dmod
.ends
