* unbal_19_r6: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9
R1 in n1 90.2704972617
R2 in n2 591.463673359
R3 in n3 155.615217594
R4 n3 n4 349.204714901
R5 n1 n5 133.715889496
R6 n2 s1 10.2652887443
R7 n3 s2 309.323681048
R8 n4 n6 247.568611716
R9 n2 s3 14.9763520747
R10 n6 s4 179.404713116
R11 n5 n7 176.810996155
R12 n7 s5 249.225434442
R13 n2 s6 96.5250613828
R14 n2 s7 134.788841562
R15 n6 n8 207.833989202
R16 n8 n9 483.284841685
R17 n1 s8 45.2251152443
R18 n9 s9 120.640184118
C0 in 0 2.61538907035f
C1 n1 0 1.86410774266f
C2 n2 0 2.44572488096f
C3 n3 0 2.76375778986f
C4 n4 0 1.22159453661f
C5 n5 0 1.81746091146f
C6 s1 0 0.0762183777957f
C7 s2 0 1.37503635663f
C8 n6 0 3.12026492052f
C9 s3 0 0.0878603253321f
C10 s4 0 1.05249638777f
C11 n7 0 1.98701479675f
C12 s5 0 1.1623762439f
C13 s6 0 0.4290827921f
C14 s7 0 0.599176749053f
C15 n8 0 2.5672811588f
C16 n9 0 1.91987897238f
C17 s8 0 0.201039175154f
C18 s9 0 0.89573701817f
Cl_s1 s1 0 1.78572951493f
Cl_s2 s2 0 0.950660295345f
Cl_s3 s3 0 0.755005492335f
Cl_s4 s4 0 1.81537610077f
Cl_s5 s5 0 0.329667194755f
Cl_s6 s6 0 0.736507714292f
Cl_s7 s7 0 1.63090487331f
Cl_s8 s8 0 1.37809469868f
Cl_s9 s9 0 0.303437320902f
