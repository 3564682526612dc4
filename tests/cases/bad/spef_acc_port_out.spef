// a *P port with direction O is a load (a sink), the *I pin with direction O drives
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET out 4.0
*CONN
*I u1:Y O
*P out O
*I u2:A I
*CAP
1 out:1 1.0
2 out 2.0
3 u2:A 1.0
*RES
1 u1:Y out:1 10
2 out:1 out 20
3 out:1 u2:A 30
*END
