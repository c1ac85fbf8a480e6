*SPEF "IEEE 1481-1998"
*DESIGN "unbal_39_e9"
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

*D_NET unbal_39_e9 133.01727
*CONN
*P in I
*P s1 O *L 0.3
*P s2 O *L 2
*CAP
1 in 0.0367575
2 unbal_39_e9:1 1.918935
3 s1 0.0367575
4 unbal_39_e9:2 3.69084
5 unbal_39_e9:3 3.69084
6 unbal_39_e9:4 3.69084
7 unbal_39_e9:5 3.69084
8 unbal_39_e9:6 3.69084
9 unbal_39_e9:7 3.69084
10 unbal_39_e9:8 3.69084
11 unbal_39_e9:9 3.69084
12 unbal_39_e9:10 3.69084
13 unbal_39_e9:11 3.69084
14 unbal_39_e9:12 3.69084
15 unbal_39_e9:13 3.69084
16 unbal_39_e9:14 3.69084
17 unbal_39_e9:15 3.69084
18 unbal_39_e9:16 3.69084
19 unbal_39_e9:17 3.69084
20 unbal_39_e9:18 3.69084
21 unbal_39_e9:19 3.69084
22 unbal_39_e9:20 3.69084
23 unbal_39_e9:21 3.69084
24 unbal_39_e9:22 3.69084
25 unbal_39_e9:23 3.69084
26 unbal_39_e9:24 3.69084
27 unbal_39_e9:25 3.69084
28 unbal_39_e9:26 3.69084
29 unbal_39_e9:27 3.69084
30 unbal_39_e9:28 3.69084
31 unbal_39_e9:29 3.69084
32 unbal_39_e9:30 3.69084
33 unbal_39_e9:31 3.69084
34 unbal_39_e9:32 3.69084
35 unbal_39_e9:33 3.69084
36 unbal_39_e9:34 3.69084
37 unbal_39_e9:35 3.69084
38 unbal_39_e9:36 3.69084
39 s2 1.84542
*RES
1 in unbal_39_e9:1 6.26555
2 unbal_39_e9:1 s1 6.26555
3 unbal_39_e9:1 unbal_39_e9:2 924.622
4 unbal_39_e9:2 unbal_39_e9:3 924.622
5 unbal_39_e9:3 unbal_39_e9:4 924.622
6 unbal_39_e9:4 unbal_39_e9:5 924.622
7 unbal_39_e9:5 unbal_39_e9:6 924.622
8 unbal_39_e9:6 unbal_39_e9:7 924.622
9 unbal_39_e9:7 unbal_39_e9:8 924.622
10 unbal_39_e9:8 unbal_39_e9:9 924.622
11 unbal_39_e9:9 unbal_39_e9:10 924.622
12 unbal_39_e9:10 unbal_39_e9:11 924.622
13 unbal_39_e9:11 unbal_39_e9:12 924.622
14 unbal_39_e9:12 unbal_39_e9:13 924.622
15 unbal_39_e9:13 unbal_39_e9:14 924.622
16 unbal_39_e9:14 unbal_39_e9:15 924.622
17 unbal_39_e9:15 unbal_39_e9:16 924.622
18 unbal_39_e9:16 unbal_39_e9:17 924.622
19 unbal_39_e9:17 unbal_39_e9:18 924.622
20 unbal_39_e9:18 unbal_39_e9:19 924.622
21 unbal_39_e9:19 unbal_39_e9:20 924.622
22 unbal_39_e9:20 unbal_39_e9:21 924.622
23 unbal_39_e9:21 unbal_39_e9:22 924.622
24 unbal_39_e9:22 unbal_39_e9:23 924.622
25 unbal_39_e9:23 unbal_39_e9:24 924.622
26 unbal_39_e9:24 unbal_39_e9:25 924.622
27 unbal_39_e9:25 unbal_39_e9:26 924.622
28 unbal_39_e9:26 unbal_39_e9:27 924.622
29 unbal_39_e9:27 unbal_39_e9:28 924.622
30 unbal_39_e9:28 unbal_39_e9:29 924.622
31 unbal_39_e9:29 unbal_39_e9:30 924.622
32 unbal_39_e9:30 unbal_39_e9:31 924.622
33 unbal_39_e9:31 unbal_39_e9:32 924.622
34 unbal_39_e9:32 unbal_39_e9:33 924.622
35 unbal_39_e9:33 unbal_39_e9:34 924.622
36 unbal_39_e9:34 unbal_39_e9:35 924.622
37 unbal_39_e9:35 unbal_39_e9:36 924.622
38 unbal_39_e9:36 s2 924.622
*END
