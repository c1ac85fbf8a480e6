* unbal_17_s3: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 924.622
R2 n1 n2 924.622
R3 n2 n3 924.622
R4 n3 n4 924.622
R5 n4 n5 924.622
R6 n5 n6 924.622
R7 n6 s1 12.5311
R8 n6 n7 924.622
R9 n7 n8 924.622
R10 n8 n9 924.622
R11 n9 n10 924.622
R12 n10 n11 924.622
R13 n11 n12 924.622
R14 n12 n13 924.622
R15 n13 n14 924.622
R16 n14 s2 924.622
C0 in 0 1.84542f
C1 n1 0 3.69084f
C2 n2 0 3.69084f
C3 n3 0 3.69084f
C4 n4 0 3.69084f
C5 n5 0 3.69084f
C6 n6 0 3.764355f
C7 s1 0 0.073515f
C8 n7 0 3.69084f
C9 n8 0 3.69084f
C10 n9 0 3.69084f
C11 n10 0 3.69084f
C12 n11 0 3.69084f
C13 n12 0 3.69084f
C14 n13 0 3.69084f
C15 n14 0 3.69084f
C16 s2 0 1.84542f
Cl_s1 s1 0 0.3f
Cl_s2 s2 0 2f
