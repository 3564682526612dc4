// IEEE 1481 numbers are decimal: 010 is ten, 08 is eight, 02 is two
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 03.0
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 01.0
2 s:A 02
*RES
1 d:Y n:1 010
2 n:1 s:A 08
*END
