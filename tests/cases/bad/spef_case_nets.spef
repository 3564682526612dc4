// SPEF names are case-sensitive: nets n and N, nodes n:1 and N:1 are different
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 3.5
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
3 n:1 N:1 0.5
*RES
1 d:Y n:1 10
2 n:1 s:A 20
*END

*D_NET N 1.5
*CONN
*I D:Y O
*I S:A I
*CAP
1 N:1 0.5
2 N:1 n:1 0.5
3 S:A 0.5
*RES
1 D:Y N:1 5
2 N:1 S:A 30
*END
