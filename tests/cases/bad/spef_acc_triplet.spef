// triplets best:typical:worst: the worst (third) is read; pF and kohm
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n 0.001:0.002:0.003
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 0.0005:0.0008:0.001
2 s:A 0.001:0.0015:0.002
*RES
1 d:Y n:1 0.01:0.02:0.03
2 n:1 s:A 0.02:0.03:0.04
*END
