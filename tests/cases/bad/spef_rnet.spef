// only a reduced net (*R_NET): not a detailed net Wovel reads
*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n 3.0
*DRIVER d:Y
*CELL INV
*C2_R1_C1 1.0 10 2.0
*END
