// coupling to another net is grounded (either node order); a capacitor inside the net stays a capacitor
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 4.5
*CONN
*I d:Y O
*I s:A I
*CAP
1 n:1 1.0
2 s:A 2.0
3 n:1 v:1 0.5
4 v:2 s:A 0.3
5 n:1 s:A 0.7
*RES
1 d:Y n:1 10
2 n:1 s:A 20
*END

*D_NET v 0.8
*CONN
*I e:Y O
*CAP
1 v:1 n:1 0.5
2 v:2 s:A 0.3
*RES
1 e:Y v:1 5
2 v:1 v:2 5
*END
