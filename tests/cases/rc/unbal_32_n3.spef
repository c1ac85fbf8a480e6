*SPEF "IEEE 1481-1998"
*DESIGN "unbal_32_n3"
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

*D_NET unbal_32_n3 114.41604
*CONN
*P in I
*P s1 O *L 1
*P s2 O *L 0.3
*CAP
1 in 1.84542
2 unbal_32_n3:1 5.53626
3 unbal_32_n3:2 3.69084
4 unbal_32_n3:3 3.69084
5 unbal_32_n3:4 3.69084
6 unbal_32_n3:5 3.69084
7 unbal_32_n3:6 3.69084
8 unbal_32_n3:7 3.69084
9 unbal_32_n3:8 3.69084
10 unbal_32_n3:9 3.69084
11 unbal_32_n3:10 3.69084
12 unbal_32_n3:11 3.69084
13 unbal_32_n3:12 3.69084
14 unbal_32_n3:13 3.69084
15 unbal_32_n3:14 3.69084
16 unbal_32_n3:15 3.69084
17 unbal_32_n3:16 3.69084
18 unbal_32_n3:17 3.69084
19 unbal_32_n3:18 3.69084
20 unbal_32_n3:19 3.69084
21 unbal_32_n3:20 3.69084
22 unbal_32_n3:21 3.69084
23 unbal_32_n3:22 3.69084
24 unbal_32_n3:23 3.69084
25 unbal_32_n3:24 3.69084
26 unbal_32_n3:25 3.69084
27 unbal_32_n3:26 3.69084
28 unbal_32_n3:27 3.69084
29 unbal_32_n3:28 3.69084
30 unbal_32_n3:29 3.69084
31 s1 1.84542
32 s2 1.84542
*RES
1 in unbal_32_n3:1 924.622
2 unbal_32_n3:1 unbal_32_n3:2 924.622
3 unbal_32_n3:2 unbal_32_n3:3 924.622
4 unbal_32_n3:3 unbal_32_n3:4 924.622
5 unbal_32_n3:4 unbal_32_n3:5 924.622
6 unbal_32_n3:5 unbal_32_n3:6 924.622
7 unbal_32_n3:6 unbal_32_n3:7 924.622
8 unbal_32_n3:7 unbal_32_n3:8 924.622
9 unbal_32_n3:8 unbal_32_n3:9 924.622
10 unbal_32_n3:9 unbal_32_n3:10 924.622
11 unbal_32_n3:10 unbal_32_n3:11 924.622
12 unbal_32_n3:11 unbal_32_n3:12 924.622
13 unbal_32_n3:12 unbal_32_n3:13 924.622
14 unbal_32_n3:13 unbal_32_n3:14 924.622
15 unbal_32_n3:14 unbal_32_n3:15 924.622
16 unbal_32_n3:15 unbal_32_n3:16 924.622
17 unbal_32_n3:16 unbal_32_n3:17 924.622
18 unbal_32_n3:17 unbal_32_n3:18 924.622
19 unbal_32_n3:18 unbal_32_n3:19 924.622
20 unbal_32_n3:19 unbal_32_n3:20 924.622
21 unbal_32_n3:20 unbal_32_n3:21 924.622
22 unbal_32_n3:21 unbal_32_n3:22 924.622
23 unbal_32_n3:22 unbal_32_n3:23 924.622
24 unbal_32_n3:23 unbal_32_n3:24 924.622
25 unbal_32_n3:24 unbal_32_n3:25 924.622
26 unbal_32_n3:25 unbal_32_n3:26 924.622
27 unbal_32_n3:26 unbal_32_n3:27 924.622
28 unbal_32_n3:27 unbal_32_n3:28 924.622
29 unbal_32_n3:28 unbal_32_n3:29 924.622
30 unbal_32_n3:29 s1 924.622
31 unbal_32_n3:1 s2 924.622
*END
