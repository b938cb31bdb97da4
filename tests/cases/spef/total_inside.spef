// The ladder with a total 0.015 fF over the sum of its *CAP entries, inside the rounding of 0.0155 fF
*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET ladder 7.015
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*CAP
1 u1:Y 1.00
2 ladder:1 2.00
3 u2:A 4.00
*RES
1 u1:Y ladder:1 100
2 ladder:1 u2:A 200
*END
