// name map: the nets, instances and internal nodes by *index, with :pin and :node suffixes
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
*1 net_a
*2 u_drv
*3 u_s1
*4 u_s2
*10 other_net

*D_NET *1 5.5
*CONN
*I *2:Y O
*I *3:A I
*I *4:A I
*CAP
1 *1:1 1.0
2 *3:A 2.0
3 *4:A 1.5
4 *1:2 *10:3 1.0
*RES
1 *2:Y *1:1 10
2 *1:1 *3:A 20
3 *1:1 *1:2 5
4 *1:2 *4:A 30
*END

*D_NET *10 2.0
*CONN
*I *4:Y O
*I *3:B I
*CAP
1 *10:3 0.5
2 *10:3 *1:2 1.0
3 *3:B 0.5
*RES
1 *4:Y *10:3 8
2 *10:3 *3:B 12
*END
