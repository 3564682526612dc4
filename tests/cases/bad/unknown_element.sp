* an inductor in an RC net: rejected, naming line 4
.subckt n a b
R1 a b 10
L1 a b 1n
.ends
