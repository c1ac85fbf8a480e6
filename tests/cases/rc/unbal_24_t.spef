*SPEF "IEEE 1481-1998"
*DESIGN "unbal_24_t"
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

*D_NET unbal_24_t 39.9568171222
*CONN
*P in I
*P s1 O *L 0.412834807113
*P s2 O *L 1.63983049841
*P s3 O *L 0.43657122944
*P s4 O *L 0.888474767662
*P s5 O *L 0.55500157856
*P s6 O *L 1.01573132191
*P s7 O *L 1.65944637957
*P s8 O *L 0.575117288846
*P s9 O *L 1.56589334811
*P s10 O *L 0.926934253938
*P s11 O *L 1.78013182687
*P s12 O *L 1.2048201128
*CAP
1 in 0.842785318939
2 unbal_24_t:1 2.48683943071
3 unbal_24_t:2 1.28227496049
4 unbal_24_t:3 2.32559018872
5 unbal_24_t:4 1.72260330769
6 unbal_24_t:5 4.03446487397
7 unbal_24_t:6 4.16088683036
8 unbal_24_t:7 3.13814628011
9 unbal_24_t:8 2.0323772588
10 unbal_24_t:9 1.84278518011
11 unbal_24_t:10 2.49013402934
12 unbal_24_t:11 2.16468720733
13 s1 1.12861849996
14 s2 1.34258656053
15 s3 0.812409826443
16 s4 1.28985912171
17 s5 0.361128989799
18 s6 1.70736444381
19 s7 1.72109205138
20 s8 1.46355748051
21 s9 0.185945760453
22 s10 0.192168429251
23 s11 0.9053187721
24 s12 0.32319231973
*RES
1 in unbal_24_t:1 180.701849643
2 unbal_24_t:1 unbal_24_t:2 151.046119674
3 unbal_24_t:2 unbal_24_t:3 22.6802230812
4 unbal_24_t:3 unbal_24_t:4 434.565367687
5 unbal_24_t:4 unbal_24_t:5 84.2294525052
6 unbal_24_t:5 unbal_24_t:6 393.005409515
7 unbal_24_t:6 unbal_24_t:7 286.360932587
8 unbal_24_t:7 unbal_24_t:8 182.005405036
9 unbal_24_t:8 unbal_24_t:9 132.730604609
10 unbal_24_t:9 unbal_24_t:10 117.434987764
11 unbal_24_t:10 unbal_24_t:11 357.176789722
12 unbal_24_t:11 s1 532.586533377
13 unbal_24_t:1 s2 228.852430778
14 unbal_24_t:2 s3 174.189031308
15 unbal_24_t:3 s4 646.265956168
16 unbal_24_t:4 s5 170.414038743
17 unbal_24_t:5 s6 384.083120498
18 unbal_24_t:6 s7 231.801140011
19 unbal_24_t:7 s8 733.295100703
20 unbal_24_t:8 s9 31.6956392412
21 unbal_24_t:9 s10 41.2028897849
22 unbal_24_t:10 s11 427.213080815
23 unbal_24_t:11 s12 43.5283796101
*END
