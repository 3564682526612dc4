// comments: '//' to the end of a line and '/* ... */' anywhere, across lines too; "/*" in a string is text
*SPEF "IEEE 1481-1998" // the standard
*DESIGN "top/*x"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM /* ohm */
*L_UNIT 1 HENRY
/* a block comment
   over two lines */ *D_NET n 3.0
*CONN // the pins
*I d:Y O
*I s:A /* direction: */ I
*CAP
1 n:1 1.0 // ground cap
// 9 n:1 100.0
2 s:A 2.0
*RES
/* id */ 1 d:Y n:1 10
2 n:1 s:A 20 /* to the sink */
/*
3 n:1 s:A 1
*/
*END
