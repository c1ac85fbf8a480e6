* unbal_16_r5: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7
R1 in n1 220.689806338
R2 n1 n2 45.6677414127
R3 n2 n3 46.9059518296
R4 n1 n4 126.590054586
R5 n1 s1 111.698821071
R6 n1 n5 252.771193667
R7 n1 n6 212.453972496
R8 n3 n7 81.8779814986
R9 n7 n8 109.846400452
R10 n8 s2 362.642304486
R11 n5 s3 90.6035357187
R12 n6 s4 313.557418918
R13 n1 s5 25.4932988181
R14 n4 s6 294.095508362
R15 in s7 527.700231271
C0 in 0 2.69180993405f
C1 n1 0 5.2600613484f
C2 n2 0 0.614255430637f
C3 n3 0 0.755524324171f
C4 n4 0 2.24725657064f
C5 s1 0 0.65529273815f
C6 n5 0 1.79636259584f
C7 n6 0 1.07603499286f
C8 n7 0 1.12477100487f
C9 n8 0 2.3357727571f
C10 s2 0 1.69134743696f
C11 s3 0 0.672718974309f
C12 s4 0 0.625818044584f
C13 s5 0 0.113325344527f
C14 s6 0 1.30734257056f
C15 s7 0 1.05321802941f
Cl_s1 s1 0 1.51104385717f
Cl_s2 s2 0 1.40962842775f
Cl_s3 s3 0 0.557375752347f
Cl_s4 s4 0 0.863476904387f
Cl_s5 s5 0 1.98107761781f
Cl_s6 s6 0 1.87571485489f
Cl_s7 s7 0 1.57497535755f
