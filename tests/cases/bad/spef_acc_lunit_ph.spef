// *L_UNIT 2 PH in an RC net: accepted; s:A Elmore = 10*(1+2)f + 20*2f = 70 fs
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 2 PH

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
*END
