*SPEF "IEEE 1481-1998"
*DESIGN "unbal_27_r8"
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

*D_NET unbal_27_r8 43.7781459866
*CONN
*P in I
*P s1 O *L 1.09840379754
*P s2 O *L 1.41180404135
*P s3 O *L 1.4510877994
*P s4 O *L 1.99647683311
*P s5 O *L 0.980691739177
*P s6 O *L 0.341431101221
*P s7 O *L 0.806854385199
*P s8 O *L 1.60610467057
*P s9 O *L 0.316368279547
*P s10 O *L 1.11564974692
*P s11 O *L 0.454434097492
*P s12 O *L 1.80678192089
*P s13 O *L 1.18840893293
*P s14 O *L 0.422184592389
*CAP
1 in 3.78686354252
2 unbal_27_r8:1 3.03451183768
3 unbal_27_r8:2 3.89968599285
4 unbal_27_r8:3 2.15720508774
5 unbal_27_r8:4 3.86903270401
6 unbal_27_r8:5 2.74467159539
7 s1 0.929680948139
8 s2 0.170165366297
9 unbal_27_r8:6 2.28508066194
10 unbal_27_r8:7 1.39227621694
11 unbal_27_r8:8 4.25555109906
12 s3 0.738480363119
13 s4 1.61914975469
14 s5 0.769722118077
15 unbal_27_r8:9 1.17268452258
16 s6 1.75862599052
17 unbal_27_r8:10 1.3164960003
18 unbal_27_r8:11 2.50449567114
19 s7 1.58948115139
20 unbal_27_r8:12 0.794989897832
21 s8 0.277446835901
22 s9 0.662013411627
23 s10 0.27832287681
24 s11 0.493683451646
25 s12 0.589775303987
26 s13 0.395376352275
27 s14 0.292677232183
*RES
1 in unbal_27_r8:1 24.1300723685
2 unbal_27_r8:1 unbal_27_r8:2 577.338402751
3 unbal_27_r8:2 unbal_27_r8:3 341.852659651
4 unbal_27_r8:2 unbal_27_r8:4 98.867266532
5 unbal_27_r8:1 unbal_27_r8:5 173.976875508
6 unbal_27_r8:1 s1 209.137985111
7 unbal_27_r8:5 s2 80.2997492421
8 unbal_27_r8:4 unbal_27_r8:6 715.08623483
9 in unbal_27_r8:7 283.287948262
10 unbal_27_r8:4 unbal_27_r8:8 218.131672079
11 unbal_27_r8:8 s3 99.460450073
12 unbal_27_r8:8 s4 347.162378066
13 unbal_27_r8:6 s5 131.204037732
14 unbal_27_r8:5 unbal_27_r8:9 166.662874827
15 in s6 377.067519064
16 unbal_27_r8:5 unbal_27_r8:10 230.31492117
17 unbal_27_r8:3 unbal_27_r8:11 143.425140677
18 unbal_27_r8:11 s7 214.075442755
19 unbal_27_r8:7 unbal_27_r8:12 22.6666890605
20 unbal_27_r8:11 s8 130.925063282
21 unbal_27_r8:12 s9 148.924371637
22 unbal_27_r8:8 s10 62.6106039742
23 unbal_27_r8:2 s11 66.4905673144
24 in s12 278.310504951
25 unbal_27_r8:9 s13 186.575110052
26 unbal_27_r8:10 s14 146.641852681
*END
