// *CONN attributes (*C, *L, *D), *N coordinates and a *PORTS section are read past
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I *C 0.0 0.0
out O

*D_NET n 3.0
*CONN
*I d:Y O *C 1.0 2.0 *D sky130_fd_sc_hd__inv_2
*I s:A I *C 5.0 2.0 *L 0.0017
*N n:1 *C 3.0 2.0
*CAP
1 n:1 1.0
2 s:A 2.0
*RES
1 d:Y n:1 10
2 n:1 s:A 20
*END
