// pins u1:A and U1:A are two SPEF pins (case-sensitive) but one SPICE node U1_A: an error at the second pin (line 16)
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 6.0
*CONN
*I d:Y O
*I u1:A I
*I U1:A I
*CAP
1 u1:A 1.0
2 U1:A 2.0
3 n:1 3.0
*RES
1 d:Y n:1 10
2 n:1 u1:A 20
3 n:1 U1:A 30
*END
