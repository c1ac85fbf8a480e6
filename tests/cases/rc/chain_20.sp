* chain_20: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 223.399805341
R2 n1 n2 27.7031451673
R3 n2 n3 68.1657234706
R4 n3 n4 208.466935783
R5 n4 n5 84.751544315
R6 n5 n6 221.650809171
R7 n6 n7 275.479319185
R8 n7 n8 17.9364184063
R9 n8 n9 103.17501796
R10 n9 n10 207.452910251
R11 n10 n11 507.686289323
R12 n11 n12 196.512922769
R13 n12 n13 216.450008724
R14 n13 n14 95.4058649324
R15 n14 n15 92.7403371472
R16 n15 n16 343.544121578
R17 n16 n17 236.165701305
R18 n17 n18 107.944672465
R19 n18 s1 688.506944951
C0 in 0 1.65871327998f
C1 n1 0 1.82123665917f
C2 n2 0 0.465540425057f
C3 n3 0 1.85085579305f
C4 n4 0 1.71699132511f
C5 n5 0 1.2029220068f
C6 n6 0 1.58358875526f
C7 n7 0 0.62955207538f
C8 n8 0 0.298373714736f
C9 n9 0 1.43568501592f
C10 n10 0 2.29289577078f
C11 n11 0 1.99237917519f
C12 n12 0 2.18635391765f
C13 n13 0 1.47200360691f
C14 n14 0 0.61443570378f
C15 n15 0 1.93941501842f
C16 n16 0 2.91264708034f
C17 n17 0 1.61423909122f
C18 n18 0 1.60291487072f
C19 s1 0 1.37416640135f
Cl_s1 s1 0 1.62670713691f
