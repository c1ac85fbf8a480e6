*SPEF "IEEE 1481-1998"
*DESIGN "unbal_17_s3"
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

*D_NET unbal_17_s3 55.50963
*CONN
*P in I
*P s1 O *L 0.3
*P s2 O *L 2
*CAP
1 in 1.84542
2 unbal_17_s3:1 3.69084
3 unbal_17_s3:2 3.69084
4 unbal_17_s3:3 3.69084
5 unbal_17_s3:4 3.69084
6 unbal_17_s3:5 3.69084
7 unbal_17_s3:6 3.764355
8 s1 0.073515
9 unbal_17_s3:7 3.69084
10 unbal_17_s3:8 3.69084
11 unbal_17_s3:9 3.69084
12 unbal_17_s3:10 3.69084
13 unbal_17_s3:11 3.69084
14 unbal_17_s3:12 3.69084
15 unbal_17_s3:13 3.69084
16 unbal_17_s3:14 3.69084
17 s2 1.84542
*RES
1 in unbal_17_s3:1 924.622
2 unbal_17_s3:1 unbal_17_s3:2 924.622
3 unbal_17_s3:2 unbal_17_s3:3 924.622
4 unbal_17_s3:3 unbal_17_s3:4 924.622
5 unbal_17_s3:4 unbal_17_s3:5 924.622
6 unbal_17_s3:5 unbal_17_s3:6 924.622
7 unbal_17_s3:6 s1 12.5311
8 unbal_17_s3:6 unbal_17_s3:7 924.622
9 unbal_17_s3:7 unbal_17_s3:8 924.622
10 unbal_17_s3:8 unbal_17_s3:9 924.622
11 unbal_17_s3:9 unbal_17_s3:10 924.622
12 unbal_17_s3:10 unbal_17_s3:11 924.622
13 unbal_17_s3:11 unbal_17_s3:12 924.622
14 unbal_17_s3:12 unbal_17_s3:13 924.622
15 unbal_17_s3:13 unbal_17_s3:14 924.622
16 unbal_17_s3:14 s2 924.622
*END
