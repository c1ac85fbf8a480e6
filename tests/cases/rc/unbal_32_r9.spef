*SPEF "IEEE 1481-1998"
*DESIGN "unbal_32_r9"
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
s9 O
s10 O
s11 O
s12 O
s13 O
s14 O
s15 O
s16 O

*D_NET unbal_32_r9 56.0479555642
*CONN
*P in I
*P s1 O *L 1.13266637153
*P s2 O *L 1.62348720213
*P s3 O *L 0.722777926762
*P s4 O *L 1.69327301598
*P s5 O *L 1.74611706764
*P s6 O *L 1.68568636384
*P s7 O *L 1.76699385719
*P s8 O *L 0.799805935007
*P s9 O *L 0.755234507837
*P s10 O *L 1.83462200046
*P s11 O *L 1.09272463286
*P s12 O *L 0.530585752438
*P s13 O *L 0.77235903592
*P s14 O *L 0.519850416393
*P s15 O *L 0.677965266683
*P s16 O *L 0.67199003596
*CAP
1 in 3.11221961774
2 unbal_32_r9:1 3.6767969472
3 unbal_32_r9:2 4.93132633167
4 unbal_32_r9:3 1.99952734953
5 unbal_32_r9:4 2.63567871737
6 unbal_32_r9:5 2.88540620866
7 unbal_32_r9:6 1.24126314778
8 unbal_32_r9:7 2.15595603389
9 unbal_32_r9:8 1.46261003494
10 unbal_32_r9:9 3.28142903198
11 unbal_32_r9:10 1.28334390686
12 unbal_32_r9:11 3.8849518548
13 s1 0.431356419717
14 unbal_32_r9:12 1.78349686138
15 s2 0.354242654865
16 s3 1.58914339486
17 s4 0.0812338227259
18 unbal_32_r9:13 1.88692705099
19 s5 0.960728358578
20 unbal_32_r9:14 1.94866112466
21 s6 0.230642919664
22 s7 1.17076659688
23 unbal_32_r9:15 2.53476845915
24 s8 0.710903857659
25 s9 1.40994549883
26 s10 1.16239282128
27 s11 1.11924761313
28 s12 1.62867952422
29 s13 1.33485322656
30 s14 1.62342298589
31 s15 0.400517306089
32 s16 1.13551588462
*RES
1 in unbal_32_r9:1 132.086540387
2 unbal_32_r9:1 unbal_32_r9:2 682.261942681
3 unbal_32_r9:2 unbal_32_r9:3 547.852095339
4 unbal_32_r9:2 unbal_32_r9:4 185.637872388
5 unbal_32_r9:1 unbal_32_r9:5 11.2008539632
6 unbal_32_r9:5 unbal_32_r9:6 78.5404962689
7 unbal_32_r9:6 unbal_32_r9:7 167.346628528
8 unbal_32_r9:7 unbal_32_r9:8 294.91254272
9 unbal_32_r9:5 unbal_32_r9:9 354.592289617
10 unbal_32_r9:8 unbal_32_r9:10 19.6052416687
11 unbal_32_r9:9 unbal_32_r9:11 873.673963737
12 unbal_32_r9:2 s1 216.125128974
13 unbal_32_r9:10 unbal_32_r9:12 421.847368415
14 unbal_32_r9:10 s2 79.6892689121
15 unbal_32_r9:11 s3 357.488500025
16 unbal_32_r9:1 s4 40.7010759808
17 unbal_32_r9:11 unbal_32_r9:13 74.3547341185
18 in s5 129.393386357
19 unbal_32_r9:9 unbal_32_r9:14 168.584019612
20 unbal_32_r9:12 s6 51.8846767756
21 in s7 263.371824061
22 unbal_32_r9:3 unbal_32_r9:15 122.034407108
23 unbal_32_r9:12 s8 95.7463748159
24 unbal_32_r9:4 s9 317.176727491
25 unbal_32_r9:14 s10 249.228988802
26 unbal_32_r9:1 s11 560.783434961
27 unbal_32_r9:15 s12 219.354781242
28 unbal_32_r9:13 s13 286.206275336
29 unbal_32_r9:5 s14 365.199924696
30 unbal_32_r9:4 s15 53.942709265
31 unbal_32_r9:2 s16 243.466296859
*END
