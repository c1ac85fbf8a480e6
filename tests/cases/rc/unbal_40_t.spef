*SPEF "IEEE 1481-1998"
*DESIGN "unbal_40_t"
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
s17 O
s18 O
s19 O
s20 O

*D_NET unbal_40_t 71.7913395996
*CONN
*P in I
*P s1 O *L 1.12307498487
*P s2 O *L 1.13108520341
*P s3 O *L 0.895165489716
*P s4 O *L 0.304643514876
*P s5 O *L 0.428250095261
*P s6 O *L 1.82304909596
*P s7 O *L 0.605069171735
*P s8 O *L 0.769724534273
*P s9 O *L 0.858056973497
*P s10 O *L 1.00769039279
*P s11 O *L 1.94488697464
*P s12 O *L 0.810442894238
*P s13 O *L 0.479332686772
*P s14 O *L 0.759479230391
*P s15 O *L 0.636571235594
*P s16 O *L 1.26973460141
*P s17 O *L 0.902843778409
*P s18 O *L 0.66728369184
*P s19 O *L 1.68294196366
*P s20 O *L 0.760432347796
*CAP
1 in 1.42222896369
2 unbal_40_t:1 3.20142094779
3 unbal_40_t:2 3.22943991745
4 unbal_40_t:3 2.73389222947
5 unbal_40_t:4 2.19301658584
6 unbal_40_t:5 2.66587888719
7 unbal_40_t:6 3.22132756609
8 unbal_40_t:7 3.36198289252
9 unbal_40_t:8 2.30528940875
10 unbal_40_t:9 2.84293359485
11 unbal_40_t:10 1.57137149765
12 unbal_40_t:11 3.15091094786
13 unbal_40_t:12 3.01070391647
14 unbal_40_t:13 3.60557528927
15 unbal_40_t:14 1.5368489533
16 unbal_40_t:15 2.69395714371
17 unbal_40_t:16 2.1870283732
18 unbal_40_t:17 3.44398286792
19 unbal_40_t:18 3.04703982033
20 unbal_40_t:19 2.36018215356
21 s1 0.841850635364
22 s2 0.915870105924
23 s3 1.05694615914
24 s4 1.31859026589
25 s5 0.911783092711
26 s6 0.63819591949
27 s7 1.31799536362
28 s8 1.41626972192
29 s9 0.68228819442
30 s10 1.57489061986
31 s11 0.142383741934
32 s12 0.819633929235
33 s13 0.0717068286136
34 s14 1.78017949888
35 s15 0.345965895768
36 s16 1.20507855482
37 s17 0.286742411134
38 s18 1.47174721794
39 s19 1.01914115832
40 s20 0.189068327705
*RES
1 in unbal_40_t:1 319.939975568
2 unbal_40_t:1 unbal_40_t:2 407.395064229
3 unbal_40_t:2 unbal_40_t:3 280.699930249
4 unbal_40_t:3 unbal_40_t:4 53.175000822
5 unbal_40_t:4 unbal_40_t:5 251.954269822
6 unbal_40_t:5 unbal_40_t:6 114.827625484
7 unbal_40_t:6 unbal_40_t:7 495.84222513
8 unbal_40_t:7 unbal_40_t:8 191.88875126
9 unbal_40_t:8 unbal_40_t:9 98.054407584
10 unbal_40_t:9 unbal_40_t:10 72.7289081319
11 unbal_40_t:10 unbal_40_t:11 119.730867957
12 unbal_40_t:11 unbal_40_t:12 680.606472967
13 unbal_40_t:12 unbal_40_t:13 749.903473506
14 unbal_40_t:13 unbal_40_t:14 56.0273470725
15 unbal_40_t:14 unbal_40_t:15 406.862263269
16 unbal_40_t:15 unbal_40_t:16 313.99218748
17 unbal_40_t:16 unbal_40_t:17 273.072991163
18 unbal_40_t:17 unbal_40_t:18 119.086866044
19 unbal_40_t:18 unbal_40_t:19 285.007714048
20 unbal_40_t:19 s1 189.379965241
21 unbal_40_t:1 s2 458.883966295
22 unbal_40_t:2 s3 498.764897867
23 unbal_40_t:3 s4 282.719329125
24 unbal_40_t:4 s5 195.495682736
25 unbal_40_t:5 s6 108.784559433
26 unbal_40_t:6 s7 621.952042908
27 unbal_40_t:7 s8 709.602227583
28 unbal_40_t:8 s9 321.966638188
29 unbal_40_t:9 s10 212.110352137
30 unbal_40_t:10 s11 71.3393917017
31 unbal_40_t:11 s12 175.737953325
32 unbal_40_t:12 s13 9.65766160267
33 unbal_40_t:13 s14 381.688813171
34 unbal_40_t:14 s15 74.1786500948
35 unbal_40_t:15 s16 568.667454929
36 unbal_40_t:16 s17 48.8770703688
37 unbal_40_t:17 s18 331.07944007
38 unbal_40_t:18 s19 480.925003929
39 unbal_40_t:19 s20 89.2199137504
*END
