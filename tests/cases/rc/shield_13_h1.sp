* shield_13_h1: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 37.0515546602
R2 n1 n2 52.2206592217
R3 n2 s1 3.16438190443
R4 n2 n3 8429977.14988
R5 n3 n4 924.622
R6 n4 n5 924.622
R7 n5 n6 924.622
R8 n6 n7 924.622
R9 n7 n8 924.622
R10 n8 n9 924.622
R11 n9 n10 924.622
R12 n10 s2 924.622
C0 in 0 0.073949873571f
C1 n1 0 0.17817522073f
C2 n2 0 0.104225347159f
C4 n3 0 1.84542f
C5 n4 0 3.69084f
C6 n5 0 3.69084f
C7 n6 0 3.69084f
C8 n7 0 3.69084f
C9 n8 0 3.69084f
C10 n9 0 3.69084f
C11 n10 0 3.69084f
C12 s2 0 1.84542f
Cl_s1 s1 0 0.706756702893f
Cl_s2 s2 0 1.55982578204f
