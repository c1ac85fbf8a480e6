* unbal_08_r3: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4
R1 in n1 273.67365543
R2 in n2 250.992416503
R3 n2 n3 132.48918693
R4 n1 s1 129.76624179
R5 n3 s2 260.690662019
R6 n2 s3 33.582455239
R7 n1 s4 404.264205793
C0 in 0 2.39213807422f
C1 n1 0 4.12536852644f
C2 n2 0 1.86131758485f
C3 n3 0 1.80480364672f
C4 s1 0 0.963496759643f
C5 s2 0 1.21584955089f
C6 s3 0 0.156627064445f
C7 s4 0 1.88547011715f
Cl_s1 s1 0 1.45134897533f
Cl_s2 s2 0 0.924741037842f
Cl_s3 s3 0 1.76906465706f
Cl_s4 s4 0 1.96129790065f
