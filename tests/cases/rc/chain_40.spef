*SPEF "IEEE 1481-1998"
*DESIGN "chain_40"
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

*D_NET chain_40 63.4044447796
*CONN
*P in I
*P s1 O *L 0.886735147027
*CAP
1 in 0.804046820737
2 chain_40:1 2.34434390611
3 chain_40:2 2.12090542432
4 chain_40:3 1.04182996394
5 chain_40:4 2.11147827385
6 chain_40:5 1.99413296197
7 chain_40:6 1.68295373243
8 chain_40:7 2.03870007784
9 chain_40:8 1.47520020006
10 chain_40:9 0.902186282617
11 chain_40:10 0.87768550106
12 chain_40:11 2.38172329452
13 chain_40:12 1.74386690051
14 chain_40:13 0.636515845471
15 chain_40:14 2.03133585965
16 chain_40:15 2.18448071974
17 chain_40:16 1.32897021559
18 chain_40:17 1.1500620619
19 chain_40:18 1.84978370511
20 chain_40:19 1.48613044512
21 chain_40:20 1.52850623085
22 chain_40:21 2.13110877523
23 chain_40:22 2.46626475493
24 chain_40:23 2.22216916507
25 chain_40:24 1.30684282031
26 chain_40:25 1.56332341751
27 chain_40:26 1.75163519173
28 chain_40:27 1.72715437055
29 chain_40:28 0.858668010632
30 chain_40:29 0.868626537122
31 chain_40:30 1.95843770803
32 chain_40:31 1.4108068479
33 chain_40:32 1.55200175556
34 chain_40:33 2.58790390046
35 chain_40:34 2.32683704451
36 chain_40:35 1.17115837391
37 chain_40:36 0.980894096798
38 chain_40:37 1.07650539183
39 chain_40:38 0.945908143134
40 s1 0.783360050986
*RES
1 in chain_40:1 379.423612977
2 chain_40:1 chain_40:2 330.255553901
3 chain_40:2 chain_40:3 124.488405776
4 chain_40:3 chain_40:4 78.6181637077
5 chain_40:4 chain_40:5 222.260844335
6 chain_40:5 chain_40:6 73.7306220593
7 chain_40:6 chain_40:7 301.234476132
8 chain_40:7 chain_40:8 150.006301258
9 chain_40:8 chain_40:9 174.471386833
10 chain_40:9 chain_40:10 21.5812663454
11 chain_40:10 chain_40:11 168.959771155
12 chain_40:11 chain_40:12 817.012745098
13 chain_40:12 chain_40:13 56.7274881758
14 chain_40:13 chain_40:14 89.1990475836
15 chain_40:14 chain_40:15 323.33938419
16 chain_40:15 chain_40:16 115.303564434
17 chain_40:16 chain_40:17 111.227873621
18 chain_40:17 chain_40:18 84.8075300898
19 chain_40:18 chain_40:19 230.499884549
20 chain_40:19 chain_40:20 22.8205156535
21 chain_40:20 chain_40:21 299.022453173
22 chain_40:21 chain_40:22 99.1912340026
23 chain_40:22 chain_40:23 232.971697843
24 chain_40:23 chain_40:24 232.353172614
25 chain_40:24 chain_40:25 408.072311273
26 chain_40:25 chain_40:26 100.859278905
27 chain_40:26 chain_40:27 170.928314402
28 chain_40:27 chain_40:28 123.47614908
29 chain_40:28 chain_40:29 22.8892825739
30 chain_40:29 chain_40:30 98.9033786027
31 chain_40:30 chain_40:31 275.368075399
32 chain_40:31 chain_40:32 42.0024183604
33 chain_40:32 chain_40:33 644.26928451
34 chain_40:33 chain_40:34 208.402593858
35 chain_40:34 chain_40:35 521.07380987
36 chain_40:35 chain_40:36 9.01522139285
37 chain_40:36 chain_40:37 431.289536639
38 chain_40:37 chain_40:38 76.7052151873
39 chain_40:38 s1 369.661682804
*END
