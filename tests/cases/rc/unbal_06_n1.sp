* unbal_06_n1: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 924.622
R2 n1 n2 924.622
R3 n2 n3 924.622
R4 n3 s1 924.622
R5 in s2 6.26555
C0 in 0 1.8821775f
C1 n1 0 3.69084f
C2 n2 0 3.69084f
C3 n3 0 3.69084f
C4 s1 0 1.84542f
C5 s2 0 0.0367575f
Cl_s1 s1 0 1f
Cl_s2 s2 0 0.3f
