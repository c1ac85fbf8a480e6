* unbal_24_t: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
R1 in n1 180.701849643
R2 n1 n2 151.046119674
R3 n2 n3 22.6802230812
R4 n3 n4 434.565367687
R5 n4 n5 84.2294525052
R6 n5 n6 393.005409515
R7 n6 n7 286.360932587
R8 n7 n8 182.005405036
R9 n8 n9 132.730604609
R10 n9 n10 117.434987764
R11 n10 n11 357.176789722
R12 n11 s1 532.586533377
R13 n1 s2 228.852430778
R14 n2 s3 174.189031308
R15 n3 s4 646.265956168
R16 n4 s5 170.414038743
R17 n5 s6 384.083120498
R18 n6 s7 231.801140011
R19 n7 s8 733.295100703
R20 n8 s9 31.6956392412
R21 n9 s10 41.2028897849
R22 n10 s11 427.213080815
R23 n11 s12 43.5283796101
C0 in 0 0.842785318939f
C1 n1 0 2.48683943071f
C2 n2 0 1.28227496049f
C3 n3 0 2.32559018872f
C4 n4 0 1.72260330769f
C5 n5 0 4.03446487397f
C6 n6 0 4.16088683036f
C7 n7 0 3.13814628011f
C8 n8 0 2.0323772588f
C9 n9 0 1.84278518011f
C10 n10 0 2.49013402934f
C11 n11 0 2.16468720733f
C12 s1 0 1.12861849996f
C13 s2 0 1.34258656053f
C14 s3 0 0.812409826443f
C15 s4 0 1.28985912171f
C16 s5 0 0.361128989799f
C17 s6 0 1.70736444381f
C18 s7 0 1.72109205138f
C19 s8 0 1.46355748051f
C20 s9 0 0.185945760453f
C21 s10 0 0.192168429251f
C22 s11 0 0.9053187721f
C23 s12 0 0.32319231973f
Cl_s1 s1 0 0.412834807113f
Cl_s2 s2 0 1.63983049841f
Cl_s3 s3 0 0.43657122944f
Cl_s4 s4 0 0.888474767662f
Cl_s5 s5 0 0.55500157856f
Cl_s6 s6 0 1.01573132191f
Cl_s7 s7 0 1.65944637957f
Cl_s8 s8 0 0.575117288846f
Cl_s9 s9 0 1.56589334811f
Cl_s10 s10 0 0.926934253938f
Cl_s11 s11 0 1.78013182687f
Cl_s12 s12 0 1.2048201128f
