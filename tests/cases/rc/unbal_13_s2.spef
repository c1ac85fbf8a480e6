*SPEF "IEEE 1481-1998"
*DESIGN "unbal_13_s2"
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

*D_NET unbal_13_s2 40.74627
*CONN
*P in I
*P s1 O *L 0.3
*P s2 O *L 2
*CAP
1 in 1.84542
2 unbal_13_s2:1 3.69084
3 unbal_13_s2:2 3.69084
4 unbal_13_s2:3 3.69084
5 unbal_13_s2:4 3.69084
6 unbal_13_s2:5 3.764355
7 s1 0.073515
8 unbal_13_s2:6 3.69084
9 unbal_13_s2:7 3.69084
10 unbal_13_s2:8 3.69084
11 unbal_13_s2:9 3.69084
12 unbal_13_s2:10 3.69084
13 s2 1.84542
*RES
1 in unbal_13_s2:1 924.622
2 unbal_13_s2:1 unbal_13_s2:2 924.622
3 unbal_13_s2:2 unbal_13_s2:3 924.622
4 unbal_13_s2:3 unbal_13_s2:4 924.622
5 unbal_13_s2:4 unbal_13_s2:5 924.622
6 unbal_13_s2:5 s1 12.5311
7 unbal_13_s2:5 unbal_13_s2:6 924.622
8 unbal_13_s2:6 unbal_13_s2:7 924.622
9 unbal_13_s2:7 unbal_13_s2:8 924.622
10 unbal_13_s2:8 unbal_13_s2:9 924.622
11 unbal_13_s2:9 unbal_13_s2:10 924.622
12 unbal_13_s2:10 s2 924.622
*END
