*SPEF "IEEE 1481-1998"
*DESIGN "unbal_30_d"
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

*D_NET unbal_30_d 42.9671461785
*CONN
*P in I
*P s1 O *L 0.667090121138
*P s2 O *L 0.383824606213
*CAP
1 in 0.689860759639
2 unbal_30_d:1 3.08148289995
3 s1 1.24452801467
4 unbal_30_d:2 1.22874329514
5 unbal_30_d:3 0.675959090675
6 unbal_30_d:4 0.673342032824
7 unbal_30_d:5 0.21318834917
8 unbal_30_d:6 0.187776757334
9 unbal_30_d:7 0.397981371129
10 unbal_30_d:8 1.35194729535
11 unbal_30_d:9 1.52158910242
12 unbal_30_d:10 2.16354868913
13 unbal_30_d:11 1.90349419297
14 unbal_30_d:12 1.35735748496
15 unbal_30_d:13 2.25342250684
16 unbal_30_d:14 1.70017360715
17 unbal_30_d:15 2.36684249489
18 unbal_30_d:16 2.3295434087
19 unbal_30_d:17 1.8050081317
20 unbal_30_d:18 2.02403450115
21 unbal_30_d:19 0.926865628306
22 unbal_30_d:20 0.39277621669
23 unbal_30_d:21 0.929956593324
24 unbal_30_d:22 1.37259420355
25 unbal_30_d:23 1.18579259668
26 unbal_30_d:24 2.11086709146
27 unbal_30_d:25 2.13928089933
28 unbal_30_d:26 1.78068060873
29 unbal_30_d:27 2.08270923189
30 s2 0.875799122785
*RES
1 in unbal_30_d:1 147.913249628
2 unbal_30_d:1 s1 587.283356638
3 unbal_30_d:1 unbal_30_d:2 154.493611083
4 unbal_30_d:2 unbal_30_d:3 18.3675300978
5 unbal_30_d:3 unbal_30_d:4 280.4503565
6 unbal_30_d:4 unbal_30_d:5 13.4715268225
7 unbal_30_d:5 unbal_30_d:6 30.179348367
8 unbal_30_d:6 unbal_30_d:7 12.0622967458
9 unbal_30_d:7 unbal_30_d:8 73.8345120377
10 unbal_30_d:8 unbal_30_d:9 226.663350641
11 unbal_30_d:9 unbal_30_d:10 257.533876295
12 unbal_30_d:10 unbal_30_d:11 353.679652612
13 unbal_30_d:11 unbal_30_d:12 119.83621691
14 unbal_30_d:12 unbal_30_d:13 188.08314717
15 unbal_30_d:13 unbal_30_d:14 542.682522991
16 unbal_30_d:14 unbal_30_d:15 117.960059119
17 unbal_30_d:15 unbal_30_d:16 389.515340639
18 unbal_30_d:16 unbal_30_d:17 109.962751011
19 unbal_30_d:17 unbal_30_d:18 220.254651441
20 unbal_30_d:18 unbal_30_d:19 156.924259702
21 unbal_30_d:19 unbal_30_d:20 33.2352287048
22 unbal_30_d:20 unbal_30_d:21 99.104081913
23 unbal_30_d:21 unbal_30_d:22 366.837722789
24 unbal_30_d:22 unbal_30_d:23 109.166379218
25 unbal_30_d:23 unbal_30_d:24 73.4500532733
26 unbal_30_d:24 unbal_30_d:25 352.17209874
27 unbal_30_d:25 unbal_30_d:26 77.2768985895
28 unbal_30_d:26 unbal_30_d:27 271.502550347
29 unbal_30_d:27 s2 438.806958041
*END
