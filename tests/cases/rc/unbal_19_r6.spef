*SPEF "IEEE 1481-1998"
*DESIGN "unbal_19_r6"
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

*D_NET unbal_19_r6 28.2014982063
*CONN
*P in I
*P s1 O *L 1.78572951493
*P s2 O *L 0.950660295345
*P s3 O *L 0.755005492335
*P s4 O *L 1.81537610077
*P s5 O *L 0.329667194755
*P s6 O *L 0.736507714292
*P s7 O *L 1.63090487331
*P s8 O *L 1.37809469868
*P s9 O *L 0.303437320902
*CAP
1 in 2.61538907035
2 unbal_19_r6:1 1.86410774266
3 unbal_19_r6:2 2.44572488096
4 unbal_19_r6:3 2.76375778986
5 unbal_19_r6:4 1.22159453661
6 unbal_19_r6:5 1.81746091146
7 s1 0.0762183777957
8 s2 1.37503635663
9 unbal_19_r6:6 3.12026492052
10 s3 0.0878603253321
11 s4 1.05249638777
12 unbal_19_r6:7 1.98701479675
13 s5 1.1623762439
14 s6 0.4290827921
15 s7 0.599176749053
16 unbal_19_r6:8 2.5672811588
17 unbal_19_r6:9 1.91987897238
18 s8 0.201039175154
19 s9 0.89573701817
*RES
1 in unbal_19_r6:1 90.2704972617
2 in unbal_19_r6:2 591.463673359
3 in unbal_19_r6:3 155.615217594
4 unbal_19_r6:3 unbal_19_r6:4 349.204714901
5 unbal_19_r6:1 unbal_19_r6:5 133.715889496
6 unbal_19_r6:2 s1 10.2652887443
7 unbal_19_r6:3 s2 309.323681048
8 unbal_19_r6:4 unbal_19_r6:6 247.568611716
9 unbal_19_r6:2 s3 14.9763520747
10 unbal_19_r6:6 s4 179.404713116
11 unbal_19_r6:5 unbal_19_r6:7 176.810996155
12 unbal_19_r6:7 s5 249.225434442
13 unbal_19_r6:2 s6 96.5250613828
14 unbal_19_r6:2 s7 134.788841562
15 unbal_19_r6:6 unbal_19_r6:8 207.833989202
16 unbal_19_r6:8 unbal_19_r6:9 483.284841685
17 unbal_19_r6:1 s8 45.2251152443
18 unbal_19_r6:9 s9 120.640184118
*END
