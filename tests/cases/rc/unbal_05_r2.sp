* unbal_05_r2: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3
R1 in s1 183.853943393
R2 in n1 65.5656025221
R3 in s2 185.039177687
R4 n1 s3 28.0246931507
C0 in 0 2.28748479237f
C1 s1 0 0.817285814063f
C2 n1 0 0.549057192616f
C3 s2 0 1.08555155953f
C4 s3 0 0.16440977384f
Cl_s1 s1 0 0.597223458302f
Cl_s2 s2 0 0.370859851493f
Cl_s3 s3 0 0.59396988114f
