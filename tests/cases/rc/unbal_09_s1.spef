*SPEF "IEEE 1481-1998"
*DESIGN "unbal_09_s1"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla trees"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
s1 O
s2 O

*D_NET unbal_09_s1 25.98291
*CONN
*P in I
*P s1 O *L 0.3
*P s2 O *L 2
*CAP
1 in 1.84542
2 unbal_09_s1:1 3.69084
3 unbal_09_s1:2 3.69084
4 unbal_09_s1:3 3.764355
5 s1 0.073515
6 unbal_09_s1:4 3.69084
7 unbal_09_s1:5 3.69084
8 unbal_09_s1:6 3.69084
9 s2 1.84542
*RES
1 in unbal_09_s1:1 924.622
2 unbal_09_s1:1 unbal_09_s1:2 924.622
3 unbal_09_s1:2 unbal_09_s1:3 924.622
4 unbal_09_s1:3 s1 12.5311
5 unbal_09_s1:3 unbal_09_s1:4 924.622
6 unbal_09_s1:4 unbal_09_s1:5 924.622
7 unbal_09_s1:5 unbal_09_s1:6 924.622
8 unbal_09_s1:6 s2 924.622
*END
