*SPEF "IEEE 1481-1998"
*DESIGN "unbal_20_n2"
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

*D_NET unbal_20_n2 66.508635
*CONN
*P in I
*P s1 O *L 1
*P s2 O *L 0.3
*CAP
1 in 1.8821775
2 unbal_20_n2:1 3.69084
3 unbal_20_n2:2 3.69084
4 unbal_20_n2:3 3.69084
5 unbal_20_n2:4 3.69084
6 unbal_20_n2:5 3.69084
7 unbal_20_n2:6 3.69084
8 unbal_20_n2:7 3.69084
9 unbal_20_n2:8 3.69084
10 unbal_20_n2:9 3.69084
11 unbal_20_n2:10 3.69084
12 unbal_20_n2:11 3.69084
13 unbal_20_n2:12 3.69084
14 unbal_20_n2:13 3.69084
15 unbal_20_n2:14 3.69084
16 unbal_20_n2:15 3.69084
17 unbal_20_n2:16 3.69084
18 unbal_20_n2:17 3.69084
19 s1 1.84542
20 s2 0.0367575
*RES
1 in unbal_20_n2:1 924.622
2 unbal_20_n2:1 unbal_20_n2:2 924.622
3 unbal_20_n2:2 unbal_20_n2:3 924.622
4 unbal_20_n2:3 unbal_20_n2:4 924.622
5 unbal_20_n2:4 unbal_20_n2:5 924.622
6 unbal_20_n2:5 unbal_20_n2:6 924.622
7 unbal_20_n2:6 unbal_20_n2:7 924.622
8 unbal_20_n2:7 unbal_20_n2:8 924.622
9 unbal_20_n2:8 unbal_20_n2:9 924.622
10 unbal_20_n2:9 unbal_20_n2:10 924.622
11 unbal_20_n2:10 unbal_20_n2:11 924.622
12 unbal_20_n2:11 unbal_20_n2:12 924.622
13 unbal_20_n2:12 unbal_20_n2:13 924.622
14 unbal_20_n2:13 unbal_20_n2:14 924.622
15 unbal_20_n2:14 unbal_20_n2:15 924.622
16 unbal_20_n2:15 unbal_20_n2:16 924.622
17 unbal_20_n2:16 unbal_20_n2:17 924.622
18 unbal_20_n2:17 s1 924.622
19 in s2 6.26555
*END
