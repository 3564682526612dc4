// unit multipliers: *C_UNIT 10 FF and *R_UNIT 0.5 KOHM scale every value
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 10 FF
*R_UNIT 0.5 KOHM
*L_UNIT 1 HENRY

*D_NET n 0.3
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 0.1
2 s:A 0.2
*RES
1 d:Y n:1 0.02
2 n:1 s:A 0.04
*END
