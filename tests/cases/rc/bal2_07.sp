* bal2_07: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4
R1 in n1 183.61891866
R2 in n2 183.61891866
R3 n1 s1 590.937607806
R4 n1 s2 590.937607806
R5 n2 s3 590.937607806
R6 n2 s4 590.937607806
C0 in 0 2.1544389248f
C1 n1 0 3.43608196015f
C2 n2 0 3.43608196015f
C3 s1 0 1.17943124887f
C4 s2 0 1.17943124887f
C5 s3 0 1.17943124887f
C6 s4 0 1.17943124887f
Cl_s1 s1 0 0.644412674992f
Cl_s2 s2 0 0.644412674992f
Cl_s3 s3 0 0.644412674992f
Cl_s4 s4 0 0.644412674992f
