// truncated in the middle of a *PORTS entry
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
in I
out