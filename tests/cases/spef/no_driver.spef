// The ladder with u1:Y as an input, which leaves the net without a driver
*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET ladder 7
*CONN
*I u1:Y I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*CAP
1 u1:Y 1
2 ladder:1 2
3 u2:A 4
*RES
1 u1:Y ladder:1 100
2 ladder:1 u2:A 200
*END
