*SPEF "IEEE 1481-1998"
*DESIGN "unbal_16_r5"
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

*D_NET unbal_16_r5 24.0209120971
*CONN
*P in I
*P s1 O *L 1.51104385717
*P s2 O *L 1.40962842775
*P s3 O *L 0.557375752347
*P s4 O *L 0.863476904387
*P s5 O *L 1.98107761781
*P s6 O *L 1.87571485489
*P s7 O *L 1.57497535755
*CAP
1 in 2.69180993405
2 unbal_16_r5:1 5.2600613484
3 unbal_16_r5:2 0.614255430637
4 unbal_16_r5:3 0.755524324171
5 unbal_16_r5:4 2.24725657064
6 s1 0.65529273815
7 unbal_16_r5:5 1.79636259584
8 unbal_16_r5:6 1.07603499286
9 unbal_16_r5:7 1.12477100487
10 unbal_16_r5:8 2.3357727571
11 s2 1.69134743696
12 s3 0.672718974309
13 s4 0.625818044584
14 s5 0.113325344527
15 s6 1.30734257056
16 s7 1.05321802941
*RES
1 in unbal_16_r5:1 220.689806338
2 unbal_16_r5:1 unbal_16_r5:2 45.6677414127
3 unbal_16_r5:2 unbal_16_r5:3 46.9059518296
4 unbal_16_r5:1 unbal_16_r5:4 126.590054586
5 unbal_16_r5:1 s1 111.698821071
6 unbal_16_r5:1 unbal_16_r5:5 252.771193667
7 unbal_16_r5:1 unbal_16_r5:6 212.453972496
8 unbal_16_r5:3 unbal_16_r5:7 81.8779814986
9 unbal_16_r5:7 unbal_16_r5:8 109.846400452
10 unbal_16_r5:8 s2 362.642304486
11 unbal_16_r5:5 s3 90.6035357187
12 unbal_16_r5:6 s4 313.557418918
13 unbal_16_r5:1 s5 25.4932988181
14 unbal_16_r5:4 s6 294.095508362
15 in s7 527.700231271
*END
