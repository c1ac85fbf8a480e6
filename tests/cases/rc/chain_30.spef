*SPEF "IEEE 1481-1998"
*DESIGN "chain_30"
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

*D_NET chain_30 55.4956648146
*CONN
*P in I
*P s1 O *L 0.728420260492
*CAP
1 in 0.220310514435
2 chain_30:1 1.26190673638
3 chain_30:2 2.66989604172
4 chain_30:3 1.67586921253
5 chain_30:4 1.13960029721
6 chain_30:5 2.12873581873
7 chain_30:6 1.87408185633
8 chain_30:7 1.95149312263
9 chain_30:8 2.61419326661
10 chain_30:9 2.11820901692
11 chain_30:10 1.84073708655
12 chain_30:11 1.60153250442
13 chain_30:12 2.20362228256
14 chain_30:13 2.74733698374
15 chain_30:14 2.12617988886
16 chain_30:15 3.04270585115
17 chain_30:16 2.28702978064
18 chain_30:17 0.619124828062
19 chain_30:18 0.659860415114
20 chain_30:19 0.983098386566
21 chain_30:20 1.62558219588
22 chain_30:21 2.02787527438
23 chain_30:22 2.07764653245
24 chain_30:23 1.3650039987
25 chain_30:24 1.40401111869
26 chain_30:25 2.1389737249
27 chain_30:26 2.31846395984
28 chain_30:27 2.85744207215
29 chain_30:28 2.68661717042
30 s1 1.22852487606
*RES
1 in chain_30:1 110.383516206
2 chain_30:1 chain_30:2 234.314079032
3 chain_30:2 chain_30:3 349.124246227
4 chain_30:3 chain_30:4 10.1993675785
5 chain_30:4 chain_30:5 186.143623298
6 chain_30:5 chain_30:6 489.213207519
7 chain_30:6 chain_30:7 112.780097746
8 chain_30:7 chain_30:8 250.627931715
9 chain_30:8 chain_30:9 202.034271419
10 chain_30:9 chain_30:10 291.6917827
11 chain_30:10 chain_30:11 262.139133236
12 chain_30:11 chain_30:12 189.85627286
13 chain_30:12 chain_30:13 914.237994108
14 chain_30:13 chain_30:14 197.823954968
15 chain_30:14 chain_30:15 270.743935477
16 chain_30:15 chain_30:16 394.336557775
17 chain_30:16 chain_30:17 96.0261743025
18 chain_30:17 chain_30:18 29.1928793688
19 chain_30:18 chain_30:19 104.760303577
20 chain_30:19 chain_30:20 106.026112419
21 chain_30:20 chain_30:21 242.515447265
22 chain_30:21 chain_30:22 192.281890432
23 chain_30:22 chain_30:23 159.040266081
24 chain_30:23 chain_30:24 41.4261361443
25 chain_30:24 chain_30:25 611.193641677
26 chain_30:25 chain_30:26 433.723030424
27 chain_30:26 chain_30:27 660.342575599
28 chain_30:27 chain_30:28 196.379650818
29 chain_30:28 s1 209.40989015
*END
