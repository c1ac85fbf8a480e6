* wide_40_w1: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24
R1 in n1 13244.2145915
R2 n1 n2 1.76192162168
R3 n2 s1 18.3453713376
R4 n2 n3 1.36667728436
R5 n2 n4 1.2806515528
R6 n1 n5 1679.13149107
R7 in s2 35.7121661552
R8 n2 n6 1278.61598545
R9 n1 s3 32.9032787301
R10 n3 n7 9.91228920573
R11 n7 n8 12.7133382692
R12 n5 n9 1.62698524659
R13 n4 s4 32.5861437255
R14 in n10 215.142427024
R15 n8 s5 9.09113742744
R16 n6 n11 83.2378867035
R17 n7 n12 4229.66298057
R18 n5 s6 30.9947239621
R19 n10 s7 7152.03892781
R20 n5 n13 7764.01249104
R21 in s8 115.687603577
R22 in n14 3.30483039312
R23 n7 s9 11508.1738573
R24 n2 s10 134.012160431
R25 in s11 871.18578583
R26 n13 s12 4837.31707404
R27 n9 s13 151.329121654
R28 in s14 16.8848555072
R29 n12 s15 2.41491589457
R30 in s16 1157.17787348
R31 in s17 1.17347707456
R32 in s18 4498.41062207
R33 n13 n15 39.5207794879
R34 in s19 9789.28169566
R35 n2 s20 29.3653446421
R36 n11 s21 4373.06100946
R37 n15 s22 18.6207055496
R38 n9 s23 2819.25488157
R39 n14 s24 1.65098368401
C1 n1 0 15.7325978746f
C2 n2 0 0.0213888246104f
C3 s1 0 0.0419375745531f
C4 n3 0 0.15104502768f
C5 n4 0 0.32200166479f
C6 n5 0 9.60995054622f
C7 s2 0 18.3559999226f
C8 n6 0 34.6800278476f
C9 s3 0 25.0696685418f
C10 n7 0 19.8856306257f
C11 n8 0 27.3724395706f
C12 n9 0 45.9843487021f
C13 s4 0 0.16079428078f
C14 n10 0 1.16187425202f
C15 s5 0 0.0393966412185f
C16 n11 0 0.181152256419f
C17 n12 0 0.0669076520411f
C18 s6 0 15.0852399701f
C19 s7 0 0.18605679161f
C20 n13 0 0.0415901513865f
C21 s8 0 14.897119784f
C22 n14 0 0.0271218367359f
C23 s9 0 10.0633177921f
C24 s10 0 0.083871977299f
C25 s11 0 0.81025112687f
C26 s12 0 1.07024299772f
C27 s13 0 0.0292974363929f
C28 s14 0 10.9561638498f
C29 s15 0 94.1237470827f
C30 s16 0 0.275286748547f
C31 s17 0 0.0371193872251f
C32 s18 0 0.798433142593f
C33 n15 0 0.0146403082084f
C34 s19 0 0.0667251163811f
C35 s20 0 0.34639231251f
C36 s21 0 0.727085444822f
C37 s22 0 0.856827243374f
C38 s23 0 0.259370856987f
C39 s24 0 0.0282566128402f
Cl_s1 s1 0 16.3184622774f
Cl_s2 s2 0 0.306243866034f
Cl_s3 s3 0 6.46817972794f
Cl_s4 s4 0 2.13648442766f
Cl_s5 s5 0 0.0378857009067f
Cl_s6 s6 0 22.4696168254f
Cl_s7 s7 0 9.68884455655f
Cl_s8 s8 0 3.05284851961f
Cl_s9 s9 0 0.288346054811f
Cl_s10 s10 0 0.0451343199127f
Cl_s11 s11 0 0.134245022378f
Cl_s12 s12 0 2.96555583767f
Cl_s13 s13 0 0.28693282663f
Cl_s14 s14 0 0.0510532741993f
Cl_s15 s15 0 0.316536970651f
Cl_s16 s16 0 20.2715513505f
Cl_s17 s17 0 0.0491225015039f
Cl_s18 s18 0 0.0830794217613f
Cl_s19 s19 0 12.3569870791f
Cl_s20 s20 0 4.72115611922f
Cl_s21 s21 0 0.0569235473683f
Cl_s22 s22 0 3.30461278101f
Cl_s23 s23 0 61.8787878313f
Cl_s24 s24 0 0.991852296535f
