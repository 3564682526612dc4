*SPEF "IEEE 1481-1998"
*DESIGN "asym_tree"
*DATE "Wed Dec 16 00:00:00 2026"
*VENDOR "Wovel"
*PROGRAM "hand written"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// The same tree as asym_tree.sp, in pF and kohm, through a name map, with a coupling
// capacitor to another net (grounded on reading) and that other net after it.
*NAME_MAP
*1 asym_tree
*2 drv
*3 sa
*4 sb
*5 victim

*D_NET *1 0.035
*CONN
*I *3:A I
*I *2:Y O
*I *4:A I
*CAP
1 *1:1 0.008
2 *3:A 0.020
3 *4:A 0.005
4 *1:1 *5:1 0.002
*RES
1 *2:Y *1:1 0.1
2 *1:1 *3:A 0.4
3 *1:1 *4:A 0.1
*END

*D_NET *5 0.002
*CONN
*I *4:Y O
*CAP
1 *5:1 *1:1 0.002
*RES
1 *4:Y *5:1 0.05
*END
