*SPEF "IEEE 1481-1998"
*DESIGN "unbal_35_r10"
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

*D_NET unbal_35_r10 54.5244270508
*CONN
*P in I
*P s1 O *L 0.95512352787
*P s2 O *L 1.41633810115
*P s3 O *L 0.891765744078
*P s4 O *L 0.653697319759
*P s5 O *L 1.66690968557
*P s6 O *L 1.60993412714
*P s7 O *L 0.907867084541
*P s8 O *L 1.29431897031
*P s9 O *L 1.77762365857
*P s10 O *L 1.7117336405
*P s11 O *L 1.12339980172
*P s12 O *L 1.57057974513
*P s13 O *L 1.88219042717
*P s14 O *L 0.568110626593
*P s15 O *L 1.01074469039
*P s16 O *L 0.937450065202
*P s17 O *L 0.840922679365
*CAP
1 in 4.3497219907
2 unbal_35_r10:1 2.62458662679
3 s1 0.946171072205
4 unbal_35_r10:2 6.3980843543
5 unbal_35_r10:3 3.13015878742
6 unbal_35_r10:4 1.18150333022
7 unbal_35_r10:5 2.00889069431
8 unbal_35_r10:6 2.40144927603
9 unbal_35_r10:7 1.2197848085
10 unbal_35_r10:8 1.52379901815
11 s2 0.501922478129
12 unbal_35_r10:9 2.09694551705
13 s3 0.249561207643
14 unbal_35_r10:10 2.44418907943
15 unbal_35_r10:11 1.70101963252
16 unbal_35_r10:12 1.74246380427
17 unbal_35_r10:13 1.77430566227
18 unbal_35_r10:14 1.49420239761
19 unbal_35_r10:15 0.480731909174
20 s4 0.836844457392
21 s5 1.39084986339
22 s6 0.219146460129
23 s7 1.20314265792
24 s8 0.64422960972
25 unbal_35_r10:16 1.7848916756
26 s9 0.286941517059
27 s10 0.936733531953
28 s11 0.856702383853
29 s12 1.68444651299
30 s13 0.50366441337
31 unbal_35_r10:17 2.60574954081
32 s14 0.456698247792
33 s15 0.966485968644
34 s16 0.530295210453
35 s17 1.34811335296
*RES
1 in unbal_35_r10:1 231.34492452
2 unbal_35_r10:1 s1 446.490972232
3 in unbal_35_r10:2 647.78298189
4 unbal_35_r10:2 unbal_35_r10:3 578.277493815
5 in unbal_35_r10:4 51.9430128814
6 unbal_35_r10:4 unbal_35_r10:5 241.025273301
7 unbal_35_r10:2 unbal_35_r10:6 210.556716559
8 unbal_35_r10:3 unbal_35_r10:7 34.0316488868
9 unbal_35_r10:7 unbal_35_r10:8 481.393803799
10 unbal_35_r10:3 s2 85.5558833664
11 unbal_35_r10:2 unbal_35_r10:9 207.914587508
12 unbal_35_r10:2 s3 56.1404729576
13 unbal_35_r10:6 unbal_35_r10:10 157.066358114
14 unbal_35_r10:10 unbal_35_r10:11 73.16946972
15 unbal_35_r10:9 unbal_35_r10:12 417.984114486
16 unbal_35_r10:5 unbal_35_r10:13 126.259705769
17 unbal_35_r10:11 unbal_35_r10:14 84.3221105258
18 unbal_35_r10:1 unbal_35_r10:15 190.537380208
19 unbal_35_r10:13 s4 394.900569637
20 unbal_35_r10:2 s5 187.323265865
21 unbal_35_r10:1 s6 29.5152134639
22 unbal_35_r10:3 s7 205.083329398
23 unbal_35_r10:14 s8 109.813040364
24 unbal_35_r10:15 unbal_35_r10:16 17.1215177466
25 unbal_35_r10:9 s9 61.5232155884
26 unbal_35_r10:10 s10 159.672196997
27 unbal_35_r10:12 s11 146.030378049
28 unbal_35_r10:16 s12 843.968475327
29 unbal_35_r10:8 s13 252.354042559
30 in unbal_35_r10:17 593.469004411
31 unbal_35_r10:14 s14 215.512448714
32 unbal_35_r10:11 s15 484.244339662
33 in s16 113.700753006
34 unbal_35_r10:17 s17 181.567401831
*END
