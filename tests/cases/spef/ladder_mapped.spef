// The ladder with a name map, capacitance in PF and resistance in units of 0.1 KOHM
*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 0.1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 ladder
*2 u1
*3 u2

/* Both pins carry their
   inv_1 cell */
*D_NET *1 0.007
*CONN
*I *2:Y O *D sg13g2_inv_1
*I *3:A I *D sg13g2_inv_1
*CAP
1 *2:Y 0.001
2 *1:1 0.002
3 *3:A 0.004
*RES
1 *2:Y *1:1 1
2 *1:1 *3:A 2
*END
