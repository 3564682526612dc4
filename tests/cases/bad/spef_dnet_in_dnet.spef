// net m opens (line 21) inside net n (line 12), which has no *END yet: an error naming both lines
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 3.0
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
*RES
1 d:Y n:1 10
*D_NET m 1.0
*CONN
*I e:Y O
*I t:A I
*CAP
1 t:A 1.0
*RES
1 e:Y t:A 5
*END
