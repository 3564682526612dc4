// *INDUC entries (a triplet, a name-mapped net, a quiet pin on an inductor only), *L_UNIT 1 NH;
// read by tests/parse.test (reader level: the RC reducer takes no L)
*SPEF "IEEE 1481-1998"
*DESIGN "rlc"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH

*NAME_MAP
*1 n
*2 d

*D_NET *1 4.0
*CONN
*I *2:Y O
*I s:A I
*I q:A I
*CAP
1 *1:1 1.0
2 s:A 2.0
3 q:A 1.0
*RES
1 *2:Y *1:1 10
*INDUC
1 *1:1 *1:2 0.5:1:1.5
2 *1:2 s:A 2
3 q:A x:B 0.25
*END
