* bal3_13: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9
R1 in n1 372.007621483
R2 in n2 372.007621483
R3 in n3 372.007621483
R4 n1 s1 186.096428109
R5 n1 s2 186.096428109
R6 n1 s3 186.096428109
R7 n2 s4 186.096428109
R8 n2 s5 186.096428109
R9 n2 s6 186.096428109
R10 n3 s7 186.096428109
R11 n3 s8 186.096428109
R12 n3 s9 186.096428109
C0 in 0 4.96105570786f
C1 n1 0 4.13544822566f
C2 n2 0 4.13544822566f
C3 n3 0 4.13544822566f
C4 s1 0 0.827254329903f
C5 s2 0 0.827254329903f
C6 s3 0 0.827254329903f
C7 s4 0 0.827254329903f
C8 s5 0 0.827254329903f
C9 s6 0 0.827254329903f
C10 s7 0 0.827254329903f
C11 s8 0 0.827254329903f
C12 s9 0 0.827254329903f
Cl_s1 s1 0 1.74490800755f
Cl_s2 s2 0 1.74490800755f
Cl_s3 s3 0 1.74490800755f
Cl_s4 s4 0 1.74490800755f
Cl_s5 s5 0 1.74490800755f
Cl_s6 s6 0 1.74490800755f
Cl_s7 s7 0 1.74490800755f
Cl_s8 s8 0 1.74490800755f
Cl_s9 s9 0 1.74490800755f
