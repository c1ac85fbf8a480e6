*SPEF "IEEE 1481-1998"
*DESIGN "bal2_15"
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
s3 O
s4 O
s5 O
s6 O
s7 O
s8 O

*D_NET bal2_15 25.6811670322
*CONN
*P in I
*P s1 O *L 0.535925021228
*P s2 O *L 0.535925021228
*P s3 O *L 0.535925021228
*P s4 O *L 0.535925021228
*P s5 O *L 0.535925021228
*P s6 O *L 0.535925021228
*P s7 O *L 0.535925021228
*P s8 O *L 0.535925021228
*CAP
1 in 1.84163518617
2 bal2_15:1 2.26474007546
3 bal2_15:2 2.26474007546
4 bal2_15:3 2.74973708248
5 bal2_15:4 2.74973708248
6 bal2_15:5 2.74973708248
7 bal2_15:6 2.74973708248
8 s1 1.03888792064
9 s2 1.03888792064
10 s3 1.03888792064
11 s4 1.03888792064
12 s5 1.03888792064
13 s6 1.03888792064
14 s7 1.03888792064
15 s8 1.03888792064
*RES
1 in bal2_15:1 461.362835859
2 in bal2_15:2 461.362835859
3 bal2_15:1 bal2_15:3 336.676825194
4 bal2_15:1 bal2_15:4 336.676825194
5 bal2_15:2 bal2_15:5 336.676825194
6 bal2_15:2 bal2_15:6 336.676825194
7 bal2_15:3 s1 139.920118832
8 bal2_15:3 s2 139.920118832
9 bal2_15:4 s3 139.920118832
10 bal2_15:4 s4 139.920118832
11 bal2_15:5 s5 139.920118832
12 bal2_15:5 s6 139.920118832
13 bal2_15:6 s7 139.920118832
14 bal2_15:6 s8 139.920118832
*END
