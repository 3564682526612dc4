// an inductor from a node to itself
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH

*D_NET n 3.0
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
*RES
1 d:Y n:1 10
2 n:1 s:A 20
*INDUC
1 n:1 n:1 1.5
*END
