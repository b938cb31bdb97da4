// The ladder, and the net case tree driven from the port a, its branch to u4:A written from the far end
*SPEF "IEEE 1481-1998"
*DESIGN "two_nets"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*PORTS
a I

*D_NET ladder 7
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1
2 ladder:1 2
3 u2:A 4
*RES
1 u1:Y ladder:1 100
2 ladder:1 u2:A 200
*END

*D_NET tree 10
*CONN
*P a I
*I u3:A I
*I u4:A I
*CAP
1 a 1
2 tree:1 2
3 u3:A 3
4 u4:A 4
*RES
1 a tree:1 100
2 tree:1 u3:A 200
3 u4:A tree:1 300
*END
