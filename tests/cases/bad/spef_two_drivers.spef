// two *I pins with direction O: an error naming both, unless -driver picks one
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 4.0
*CONN
*I d1:Y O
*I d2:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
3 d1:Y 1.0
*RES
1 d1:Y n:1 10
2 d2:Y n:1 40
3 n:1 s:A 20
*END
