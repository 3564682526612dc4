// n:2 and n:3 hang together on an inductor, reach no pin: floating (named at its first line)
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH

*D_NET n 4.0
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
3 n:2 1.0
*RES
1 d:Y n:1 10
*INDUC
1 n:1 s:A 2.0
2 n:2 n:3 1.0
*END
