// the *D_NET's own name *7 is missing from the name map
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n
*2 d

*D_NET *7 3.0
*CONN
*I *2:Y O
*I s:A I
*CAP
1 *7:1 1.0
2 s:A 2.0
*RES
1 *2:Y *7:1 10
2 *7:1 s:A 20
*END
