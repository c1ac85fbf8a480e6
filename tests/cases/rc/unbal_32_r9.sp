* unbal_32_r9: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
R1 in n1 132.086540387
R2 n1 n2 682.261942681
R3 n2 n3 547.852095339
R4 n2 n4 185.637872388
R5 n1 n5 11.2008539632
R6 n5 n6 78.5404962689
R7 n6 n7 167.346628528
R8 n7 n8 294.91254272
R9 n5 n9 354.592289617
R10 n8 n10 19.6052416687
R11 n9 n11 873.673963737
R12 n2 s1 216.125128974
R13 n10 n12 421.847368415
R14 n10 s2 79.6892689121
R15 n11 s3 357.488500025
R16 n1 s4 40.7010759808
R17 n11 n13 74.3547341185
R18 in s5 129.393386357
R19 n9 n14 168.584019612
R20 n12 s6 51.8846767756
R21 in s7 263.371824061
R22 n3 n15 122.034407108
R23 n12 s8 95.7463748159
R24 n4 s9 317.176727491
R25 n14 s10 249.228988802
R26 n1 s11 560.783434961
R27 n15 s12 219.354781242
R28 n13 s13 286.206275336
R29 n5 s14 365.199924696
R30 n4 s15 53.942709265
R31 n2 s16 243.466296859
C0 in 0 3.11221961774f
C1 n1 0 3.6767969472f
C2 n2 0 4.93132633167f
C3 n3 0 1.99952734953f
C4 n4 0 2.63567871737f
C5 n5 0 2.88540620866f
C6 n6 0 1.24126314778f
C7 n7 0 2.15595603389f
C8 n8 0 1.46261003494f
C9 n9 0 3.28142903198f
C10 n10 0 1.28334390686f
C11 n11 0 3.8849518548f
C12 s1 0 0.431356419717f
C13 n12 0 1.78349686138f
C14 s2 0 0.354242654865f
C15 s3 0 1.58914339486f
C16 s4 0 0.0812338227259f
C17 n13 0 1.88692705099f
C18 s5 0 0.960728358578f
C19 n14 0 1.94866112466f
C20 s6 0 0.230642919664f
C21 s7 0 1.17076659688f
C22 n15 0 2.53476845915f
C23 s8 0 0.710903857659f
C24 s9 0 1.40994549883f
C25 s10 0 1.16239282128f
C26 s11 0 1.11924761313f
C27 s12 0 1.62867952422f
C28 s13 0 1.33485322656f
C29 s14 0 1.62342298589f
C30 s15 0 0.400517306089f
C31 s16 0 1.13551588462f
Cl_s1 s1 0 1.13266637153f
Cl_s2 s2 0 1.62348720213f
Cl_s3 s3 0 0.722777926762f
Cl_s4 s4 0 1.69327301598f
Cl_s5 s5 0 1.74611706764f
Cl_s6 s6 0 1.68568636384f
Cl_s7 s7 0 1.76699385719f
Cl_s8 s8 0 0.799805935007f
Cl_s9 s9 0 0.755234507837f
Cl_s10 s10 0 1.83462200046f
Cl_s11 s11 0 1.09272463286f
Cl_s12 s12 0 0.530585752438f
Cl_s13 s13 0 0.77235903592f
Cl_s14 s14 0 0.519850416393f
Cl_s15 s15 0 0.677965266683f
Cl_s16 s16 0 0.67199003596f
