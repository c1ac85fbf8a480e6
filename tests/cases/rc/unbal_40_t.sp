* unbal_40_t: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
R1 in n1 319.939975568
R2 n1 n2 407.395064229
R3 n2 n3 280.699930249
R4 n3 n4 53.175000822
R5 n4 n5 251.954269822
R6 n5 n6 114.827625484
R7 n6 n7 495.84222513
R8 n7 n8 191.88875126
R9 n8 n9 98.054407584
R10 n9 n10 72.7289081319
R11 n10 n11 119.730867957
R12 n11 n12 680.606472967
R13 n12 n13 749.903473506
R14 n13 n14 56.0273470725
R15 n14 n15 406.862263269
R16 n15 n16 313.99218748
R17 n16 n17 273.072991163
R18 n17 n18 119.086866044
R19 n18 n19 285.007714048
R20 n19 s1 189.379965241
R21 n1 s2 458.883966295
R22 n2 s3 498.764897867
R23 n3 s4 282.719329125
R24 n4 s5 195.495682736
R25 n5 s6 108.784559433
R26 n6 s7 621.952042908
R27 n7 s8 709.602227583
R28 n8 s9 321.966638188
R29 n9 s10 212.110352137
R30 n10 s11 71.3393917017
R31 n11 s12 175.737953325
R32 n12 s13 9.65766160267
R33 n13 s14 381.688813171
R34 n14 s15 74.1786500948
R35 n15 s16 568.667454929
R36 n16 s17 48.8770703688
R37 n17 s18 331.07944007
R38 n18 s19 480.925003929
R39 n19 s20 89.2199137504
C0 in 0 1.42222896369f
C1 n1 0 3.20142094779f
C2 n2 0 3.22943991745f
C3 n3 0 2.73389222947f
C4 n4 0 2.19301658584f
C5 n5 0 2.66587888719f
C6 n6 0 3.22132756609f
C7 n7 0 3.36198289252f
C8 n8 0 2.30528940875f
C9 n9 0 2.84293359485f
C10 n10 0 1.57137149765f
C11 n11 0 3.15091094786f
C12 n12 0 3.01070391647f
C13 n13 0 3.60557528927f
C14 n14 0 1.5368489533f
C15 n15 0 2.69395714371f
C16 n16 0 2.1870283732f
C17 n17 0 3.44398286792f
C18 n18 0 3.04703982033f
C19 n19 0 2.36018215356f
C20 s1 0 0.841850635364f
C21 s2 0 0.915870105924f
C22 s3 0 1.05694615914f
C23 s4 0 1.31859026589f
C24 s5 0 0.911783092711f
C25 s6 0 0.63819591949f
C26 s7 0 1.31799536362f
C27 s8 0 1.41626972192f
C28 s9 0 0.68228819442f
C29 s10 0 1.57489061986f
C30 s11 0 0.142383741934f
C31 s12 0 0.819633929235f
C32 s13 0 0.0717068286136f
C33 s14 0 1.78017949888f
C34 s15 0 0.345965895768f
C35 s16 0 1.20507855482f
C36 s17 0 0.286742411134f
C37 s18 0 1.47174721794f
C38 s19 0 1.01914115832f
C39 s20 0 0.189068327705f
Cl_s1 s1 0 1.12307498487f
Cl_s2 s2 0 1.13108520341f
Cl_s3 s3 0 0.895165489716f
Cl_s4 s4 0 0.304643514876f
Cl_s5 s5 0 0.428250095261f
Cl_s6 s6 0 1.82304909596f
Cl_s7 s7 0 0.605069171735f
Cl_s8 s8 0 0.769724534273f
Cl_s9 s9 0 0.858056973497f
Cl_s10 s10 0 1.00769039279f
Cl_s11 s11 0 1.94488697464f
Cl_s12 s12 0 0.810442894238f
Cl_s13 s13 0 0.479332686772f
Cl_s14 s14 0 0.759479230391f
Cl_s15 s15 0 0.636571235594f
Cl_s16 s16 0 1.26973460141f
Cl_s17 s17 0 0.902843778409f
Cl_s18 s18 0 0.66728369184f
Cl_s19 s19 0 1.68294196366f
Cl_s20 s20 0 0.760432347796f
