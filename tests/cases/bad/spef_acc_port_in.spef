// a *P port with direction I drives the net
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET in 3.0
*CONN
*P in I
*I u1:A I
*CAP
1 in:1 1.0
2 u1:A 2.0
*RES
1 in in:1 10
2 in:1 u1:A 20
*END
