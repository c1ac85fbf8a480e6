* bal2_15: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8
R1 in n1 461.362835859
R2 in n2 461.362835859
R3 n1 n3 336.676825194
R4 n1 n4 336.676825194
R5 n2 n5 336.676825194
R6 n2 n6 336.676825194
R7 n3 s1 139.920118832
R8 n3 s2 139.920118832
R9 n4 s3 139.920118832
R10 n4 s4 139.920118832
R11 n5 s5 139.920118832
R12 n5 s6 139.920118832
R13 n6 s7 139.920118832
R14 n6 s8 139.920118832
C0 in 0 1.84163518617f
C1 n1 0 2.26474007546f
C2 n2 0 2.26474007546f
C3 n3 0 2.74973708248f
C4 n4 0 2.74973708248f
C5 n5 0 2.74973708248f
C6 n6 0 2.74973708248f
C7 s1 0 1.03888792064f
C8 s2 0 1.03888792064f
C9 s3 0 1.03888792064f
C10 s4 0 1.03888792064f
C11 s5 0 1.03888792064f
C12 s6 0 1.03888792064f
C13 s7 0 1.03888792064f
C14 s8 0 1.03888792064f
Cl_s1 s1 0 0.535925021228f
Cl_s2 s2 0 0.535925021228f
Cl_s3 s3 0 0.535925021228f
Cl_s4 s4 0 0.535925021228f
Cl_s5 s5 0 0.535925021228f
Cl_s6 s6 0 0.535925021228f
Cl_s7 s7 0 0.535925021228f
Cl_s8 s8 0 0.535925021228f
