*SPEF "IEEE 1481-1998"
*DESIGN "paths_block"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths wires --seed 1"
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
clk_ff I
clk_lat I
d I
ena I
q_latch O
q_neg O
q_pair O
q_scan O

*D_NET _0_ 3.82717129531
*CONN
*I _6_:QN O
*I _5_:D I *L 0
*I _6_:D I *L 0
*CAP
1 _6_:QN 0.293762871851
2 _0_:1 1.03408455836
3 _0_:2 0.99074579502
4 _0_:3 0.879501089291
5 _5_:D 0.402488233233
6 _6_:D 0.226588747552
*RES
1 _6_:QN _0_:1 138.624477234
2 _0_:1 _0_:2 257.398737138
3 _0_:2 _0_:3 225.098758697
4 _0_:3 _5_:D 86.2976211976
5 _0_:1 _6_:D 106.925516075
*END

*D_NET _1_ 5.57863108114
*CONN
*I _2_:GCLK O
*I _3_:CLK I *L 0
*I _6_:CLK I *L 0
*CAP
1 _2_:GCLK 0.873874420889
2 _1_:1 1.40472763757
3 _1_:2 0.557570734356
4 _1_:3 0.888777420708
5 _3_:CLK 0.574619850172
6 _1_:4 0.783250535153
7 _6_:CLK 0.495810482296
*RES
1 _2_:GCLK _1_:1 412.37472932
2 _1_:1 _1_:2 114.864830854
3 _1_:2 _1_:3 67.3586176687
4 _1_:3 _3_:CLK 271.15876093
5 _1_:1 _1_:4 135.640786776
6 _1_:4 _6_:CLK 248.418939733
*END

*D_NET clk_ff 4.87249061352
*CONN
*P clk_ff I
*I _2_:CLK I *L 0
*I _5_:CLK I *L 0
*I scan:CLK I *L 0
*CAP
1 clk_ff 0.471619993225
2 clk_ff:1 1.63084705226
3 clk_ff:2 0.76279369307
4 _2_:CLK 0.352702904442
5 clk_ff:3 0.977982757684
6 _5_:CLK 0.452695350058
7 scan:CLK 0.223848862783
*RES
1 clk_ff clk_ff:1 101.120182316
2 clk_ff:1 clk_ff:2 193.518741268
3 clk_ff:2 _2_:CLK 166.437832797
4 clk_ff:1 clk_ff:3 112.62702852
5 clk_ff:3 _5_:CLK 97.0625439739
6 clk_ff:1 scan:CLK 112.156356387
*END

*D_NET clk_lat 3.81322260056
*CONN
*P clk_lat I
*I _4_:CLK I *L 0
*I _7_:CLK I *L 0
*CAP
1 clk_lat 0.231089629956
2 clk_lat:1 1.62916655361
3 clk_lat:2 0.848730064487
4 _4_:CLK 0.277444746674
5 _7_:CLK 0.826791605835
*RES
1 clk_lat clk_lat:1 49.5479959462
2 clk_lat:1 clk_lat:2 286.234555347
3 clk_lat:2 _4_:CLK 59.4870102397
4 clk_lat:1 _7_:CLK 177.272632883
*END

*D_NET d 2.78787091006
*CONN
*P d I
*I _7_:D I *L 0
*CAP
1 d 1.39393545503
2 _7_:D 1.39393545503
*RES
1 d _7_:D 298.874113426
*END

*D_NET ena 1.21144980321
*CONN
*P ena I
*I _2_:ENA I *L 0
*CAP
1 ena 0.146845272834
2 ena:1 0.605724901607
3 _2_:ENA 0.458879628773
*RES
1 ena ena:1 69.2951735277
2 ena:1 _2_:ENA 229.915249708
*END

*D_NET hold 4.47370749955
*CONN
*I _7_:Q O
*I _4_:D I *L 0
*CAP
1 _7_:Q 0.65516326494
2 hold:1 1.46587363511
3 hold:2 1.58169048484
4 _4_:D 0.770980114666
*RES
1 _7_:Q hold:1 140.473749521
2 hold:1 hold:2 406.195144675
3 hold:2 _4_:D 386.28885326
*END

*D_NET q_latch 8.3633641103
*CONN
*I _4_:Q O
*P q_latch O *L 0
*I scan:D I *L 0
*CAP
1 _4_:Q 1.13753222512
2 q_latch:1 2.71897073014
3 q_latch:2 0.913734913749
4 q_latch 0.485414534109
5 q_latch:3 2.13041491628
6 scan:D 0.977296790903
*RES
1 _4_:Q q_latch:1 569.944685251
2 q_latch:1 q_latch:2 214.60396336
3 q_latch:2 q_latch 243.210194621
4 q_latch:1 q_latch:3 247.240398509
5 q_latch:3 scan:D 461.178963453
*END

*D_NET q_neg 6.5887168254
*CONN
*I _5_:Q O
*I _3_:D I *L 0
*P q_neg O *L 0
*CAP
1 _5_:Q 0.896871622766
2 q_neg:1 2.65934649521
3 _3_:D 0.978287469897
4 q_neg:2 1.41919932004
5 q_neg 0.635011917491
*RES
1 _5_:Q q_neg:1 449.365040796
2 q_neg:1 _3_:D 490.157317571
3 q_neg:1 q_neg:2 392.906180988
4 q_neg:2 q_neg 299.657320698
*END

*D_NET q_pair 1.55791560224
*CONN
*I _3_:QN O
*P q_pair O *L 0
*CAP
1 _3_:QN 0.313428836461
2 q_pair:1 0.621064086599
3 q_pair:2 0.465528964659
4 q_pair 0.157893714521
*RES
1 _3_:QN q_pair:1 157.039155112
2 q_pair:1 q_pair:2 65.9601650219
3 q_pair:2 q_pair 33.8540380566
*END

*D_NET q_scan 5.34332691113
*CONN
*I scan:QN O
*P q_scan O *L 0
*CAP
1 scan:QN 1.28627619668
2 q_scan:1 2.67166345557
3 q_scan 1.38538725888
*RES
1 scan:QN q_scan:1 644.470781464
2 q_scan:1 q_scan 297.04129216
*END
