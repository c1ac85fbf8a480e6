*SPEF "IEEE 1481-1998"
*DESIGN "unbal_24_r7"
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

*D_NET unbal_24_r7 43.8906759237
*CONN
*P in I
*P s1 O *L 0.929186413631
*P s2 O *L 1.31628167661
*P s3 O *L 0.69984410902
*P s4 O *L 1.60709049609
*P s5 O *L 1.84842572814
*P s6 O *L 1.57577691883
*P s7 O *L 1.51020731119
*P s8 O *L 1.64373974478
*P s9 O *L 0.954215050534
*P s10 O *L 0.626195160777
*CAP
1 in 1.16658706914
2 unbal_24_r7:1 3.82565464286
3 unbal_24_r7:2 6.76022822231
4 unbal_24_r7:3 1.76858716804
5 unbal_24_r7:4 1.73520912564
6 s1 1.52063689772
7 unbal_24_r7:5 1.35965612103
8 unbal_24_r7:6 1.93969330569
9 unbal_24_r7:7 1.47139295673
10 unbal_24_r7:8 1.97552154703
11 s2 0.702089177304
12 s3 0.423169931323
13 s4 0.890990350755
14 unbal_24_r7:9 4.61275403229
15 unbal_24_r7:10 1.59933709139
16 unbal_24_r7:11 1.30794842637
17 s5 0.217500032691
18 unbal_24_r7:12 2.6850401176
19 s6 1.31683098099
20 unbal_24_r7:13 2.51920295012
21 s7 1.07548910981
22 s8 0.685507573159
23 s9 1.22558475765
24 s10 1.10606433602
*RES
1 in unbal_24_r7:1 550.50361398
2 unbal_24_r7:1 unbal_24_r7:2 384.79638898
3 unbal_24_r7:2 unbal_24_r7:3 141.697086888
4 unbal_24_r7:3 unbal_24_r7:4 210.853401384
5 unbal_24_r7:2 s1 326.040207249
6 unbal_24_r7:2 unbal_24_r7:5 19.3966130555
7 unbal_24_r7:2 unbal_24_r7:6 210.904990351
8 unbal_24_r7:4 unbal_24_r7:7 290.802645656
9 unbal_24_r7:5 unbal_24_r7:8 600.923103159
10 unbal_24_r7:8 s2 150.535148278
11 unbal_24_r7:2 s3 56.9936235664
12 unbal_24_r7:7 s4 120.000890643
13 unbal_24_r7:1 unbal_24_r7:9 203.375120733
14 unbal_24_r7:6 unbal_24_r7:10 84.0781024556
15 unbal_24_r7:2 unbal_24_r7:11 311.865324193
16 unbal_24_r7:4 s5 102.636620279
17 unbal_24_r7:9 unbal_24_r7:12 171.302992339
18 unbal_24_r7:9 s6 621.402579553
19 unbal_24_r7:12 unbal_24_r7:13 240.878477688
20 unbal_24_r7:9 s7 183.323969039
21 unbal_24_r7:11 s8 92.3259373708
22 unbal_24_r7:10 s9 262.77799058
23 unbal_24_r7:13 s10 521.943394007
*END
