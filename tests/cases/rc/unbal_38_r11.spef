*SPEF "IEEE 1481-1998"
*DESIGN "unbal_38_r11"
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

*D_NET unbal_38_r11 66.9147073865
*CONN
*P in I
*P s1 O *L 1.49341462139
*P s2 O *L 1.40448775516
*P s3 O *L 1.80056328145
*P s4 O *L 1.38787757879
*P s5 O *L 1.7757773981
*P s6 O *L 0.451212174625
*P s7 O *L 1.49817178149
*P s8 O *L 1.87647680532
*P s9 O *L 0.450623535672
*P s10 O *L 0.642308505706
*P s11 O *L 0.476836586567
*P s12 O *L 1.32650660036
*P s13 O *L 0.917864136124
*P s14 O *L 1.07351772965
*P s15 O *L 1.87028061127
*P s16 O *L 0.373242896505
*CAP
1 in 0.518635283976
2 unbal_38_r11:1 4.63269265021
3 unbal_38_r11:2 1.1442669325
4 unbal_38_r11:3 2.77078845526
5 unbal_38_r11:4 2.3161448461
6 unbal_38_r11:5 2.61728889751
7 unbal_38_r11:6 2.85490502056
8 unbal_38_r11:7 2.59316243934
9 unbal_38_r11:8 4.68123359445
10 s1 0.356981660034
11 unbal_38_r11:9 1.94132517447
12 unbal_38_r11:10 3.13937976015
13 unbal_38_r11:11 2.95893050414
14 unbal_38_r11:12 1.88141722213
15 unbal_38_r11:13 0.938995765707
16 unbal_38_r11:14 2.44794132543
17 unbal_38_r11:15 1.37020922014
18 unbal_38_r11:16 3.26996414126
19 unbal_38_r11:17 2.32752390937
20 s2 0.769689519947
21 unbal_38_r11:18 1.19694825764
22 s3 1.59487160343
23 s4 0.116427861978
24 unbal_38_r11:19 3.7101869228
25 s5 1.19371570107
26 unbal_38_r11:20 1.07018334828
27 s6 0.295784524429
28 s7 1.39438116385
29 s8 1.55492674711
30 s9 1.75666751342
31 s10 0.787816626446
32 s11 1.18154210276
33 unbal_38_r11:21 1.15127287549
34 s12 0.741735015549
35 s13 0.416826881067
36 s14 0.91084987766
37 s15 1.30487892962
38 s16 1.00421511121
*RES
1 in unbal_38_r11:1 259.854988859
2 unbal_38_r11:1 unbal_38_r11:2 20.7700469827
3 unbal_38_r11:1 unbal_38_r11:3 195.995084413
4 unbal_38_r11:1 unbal_38_r11:4 198.922234778
5 unbal_38_r11:2 unbal_38_r11:5 482.47098762
6 unbal_38_r11:4 unbal_38_r11:6 149.860077761
7 unbal_38_r11:1 unbal_38_r11:7 594.743190101
8 unbal_38_r11:4 unbal_38_r11:8 103.554594922
9 unbal_38_r11:8 s1 76.5405433709
10 unbal_38_r11:7 unbal_38_r11:9 318.882530699
11 unbal_38_r11:8 unbal_38_r11:10 313.32739558
12 unbal_38_r11:10 unbal_38_r11:11 783.895666094
13 unbal_38_r11:6 unbal_38_r11:12 579.512581319
14 unbal_38_r11:3 unbal_38_r11:13 408.806195299
15 unbal_38_r11:13 unbal_38_r11:14 15.5840953745
16 unbal_38_r11:6 unbal_38_r11:15 129.385709667
17 unbal_38_r11:3 unbal_38_r11:16 203.814713587
18 unbal_38_r11:1 unbal_38_r11:17 624.793750392
19 unbal_38_r11:7 s2 385.642218743
20 unbal_38_r11:17 unbal_38_r11:18 509.889401768
21 unbal_38_r11:5 s3 358.777099088
22 unbal_38_r11:18 s4 26.1912309956
23 unbal_38_r11:8 unbal_38_r11:19 218.505087148
24 unbal_38_r11:14 s5 160.772725745
25 unbal_38_r11:12 unbal_38_r11:20 111.368771357
26 unbal_38_r11:19 s6 39.8370266747
27 unbal_38_r11:11 s7 698.63527028
28 unbal_38_r11:8 s8 333.392304005
29 unbal_38_r11:16 s9 880.153802165
30 unbal_38_r11:19 s10 134.288361935
31 unbal_38_r11:14 s11 591.995221761
32 unbal_38_r11:15 unbal_38_r11:21 69.8083367571
33 unbal_38_r11:21 s12 126.433457843
34 unbal_38_r11:20 s13 208.845305906
35 unbal_38_r11:10 s14 122.67562322
36 unbal_38_r11:9 s15 222.424924913
37 unbal_38_r11:19 s16 225.904946634
*END
