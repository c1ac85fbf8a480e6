*SPEF "IEEE 1481-1998"
*DESIGN "wide_40_w1"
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
s17 O
s18 O
s19 O
s20 O
s21 O
s22 O
s23 O
s24 O

*D_NET wide_40_w1 349.621319776
*CONN
*P in I
*P s1 O *L 16.3184622774
*P s2 O *L 0.306243866034
*P s3 O *L 6.46817972794
*P s4 O *L 2.13648442766
*P s5 O *L 0.0378857009067
*P s6 O *L 22.4696168254
*P s7 O *L 9.68884455655
*P s8 O *L 3.05284851961
*P s9 O *L 0.288346054811
*P s10 O *L 0.0451343199127
*P s11 O *L 0.134245022378
*P s12 O *L 2.96555583767
*P s13 O *L 0.28693282663
*P s14 O *L 0.0510532741993
*P s15 O *L 0.316536970651
*P s16 O *L 20.2715513505
*P s17 O *L 0.0491225015039
*P s18 O *L 0.0830794217613
*P s19 O *L 12.3569870791
*P s20 O *L 4.72115611922
*P s21 O *L 0.0569235473683
*P s22 O *L 3.30461278101
*P s23 O *L 61.8787878313
*P s24 O *L 0.991852296535
*CAP
1 wide_40_w1:1 15.7325978746
2 wide_40_w1:2 0.0213888246104
3 s1 0.0419375745531
4 wide_40_w1:3 0.15104502768
5 wide_40_w1:4 0.32200166479
6 wide_40_w1:5 9.60995054622
7 s2 18.3559999226
8 wide_40_w1:6 34.6800278476
9 s3 25.0696685418
10 wide_40_w1:7 19.8856306257
11 wide_40_w1:8 27.3724395706
12 wide_40_w1:9 45.9843487021
13 s4 0.16079428078
14 wide_40_w1:10 1.16187425202
15 s5 0.0393966412185
16 wide_40_w1:11 0.181152256419
17 wide_40_w1:12 0.0669076520411
18 s6 15.0852399701
19 s7 0.18605679161
20 wide_40_w1:13 0.0415901513865
21 s8 14.897119784
22 wide_40_w1:14 0.0271218367359
23 s9 10.0633177921
24 s10 0.083871977299
25 s11 0.81025112687
26 s12 1.07024299772
27 s13 0.0292974363929
28 s14 10.9561638498
29 s15 94.1237470827
30 s16 0.275286748547
31 s17 0.0371193872251
32 s18 0.798433142593
33 wide_40_w1:15 0.0146403082084
34 s19 0.0667251163811
35 s20 0.34639231251
36 s21 0.727085444822
37 s22 0.856827243374
38 s23 0.259370856987
39 s24 0.0282566128402
*RES
1 in wide_40_w1:1 13244.2145915
2 wide_40_w1:1 wide_40_w1:2 1.76192162168
3 wide_40_w1:2 s1 18.3453713376
4 wide_40_w1:2 wide_40_w1:3 1.36667728436
5 wide_40_w1:2 wide_40_w1:4 1.2806515528
6 wide_40_w1:1 wide_40_w1:5 1679.13149107
7 in s2 35.7121661552
8 wide_40_w1:2 wide_40_w1:6 1278.61598545
9 wide_40_w1:1 s3 32.9032787301
10 wide_40_w1:3 wide_40_w1:7 9.91228920573
11 wide_40_w1:7 wide_40_w1:8 12.7133382692
12 wide_40_w1:5 wide_40_w1:9 1.62698524659
13 wide_40_w1:4 s4 32.5861437255
14 in wide_40_w1:10 215.142427024
15 wide_40_w1:8 s5 9.09113742744
16 wide_40_w1:6 wide_40_w1:11 83.2378867035
17 wide_40_w1:7 wide_40_w1:12 4229.66298057
18 wide_40_w1:5 s6 30.9947239621
19 wide_40_w1:10 s7 7152.03892781
20 wide_40_w1:5 wide_40_w1:13 7764.01249104
21 in s8 115.687603577
22 in wide_40_w1:14 3.30483039312
23 wide_40_w1:7 s9 11508.1738573
24 wide_40_w1:2 s10 134.012160431
25 in s11 871.18578583
26 wide_40_w1:13 s12 4837.31707404
27 wide_40_w1:9 s13 151.329121654
28 in s14 16.8848555072
29 wide_40_w1:12 s15 2.41491589457
30 in s16 1157.17787348
31 in s17 1.17347707456
32 in s18 4498.41062207
33 wide_40_w1:13 wide_40_w1:15 39.5207794879
34 in s19 9789.28169566
35 wide_40_w1:2 s20 29.3653446421
36 wide_40_w1:11 s21 4373.06100946
37 wide_40_w1:15 s22 18.6207055496
38 wide_40_w1:9 s23 2819.25488157
39 wide_40_w1:14 s24 1.65098368401
*END
