* shield_22_h2: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 56.0351098224
R2 n1 n2 52.5164127315
R3 n2 n3 84.0514066934
R4 n3 s1 4.46272614145
R5 n3 n4 1007261.00067
R6 n4 n5 924.622
R7 n5 n6 924.622
R8 n6 n7 924.622
R9 n7 n8 924.622
R10 n8 n9 924.622
R11 n9 n10 924.622
R12 n10 n11 924.622
R13 n11 n12 924.622
R14 n12 n13 924.622
R15 n13 n14 924.622
R16 n14 n15 924.622
R17 n15 n16 924.622
R18 n16 n17 924.622
R19 n17 n18 924.622
R20 n18 n19 924.622
R21 n19 s2 924.622
C0 in 0 0.111838472769f
C1 n1 0 0.216654103787f
C2 n2 0 0.272570829294f
C3 n3 0 0.167755198276f
C5 n4 0 1.84542f
C6 n5 0 3.69084f
C7 n6 0 3.69084f
C8 n7 0 3.69084f
C9 n8 0 3.69084f
C10 n9 0 3.69084f
C11 n10 0 3.69084f
C12 n11 0 3.69084f
C13 n12 0 3.69084f
C14 n13 0 3.69084f
C15 n14 0 3.69084f
C16 n15 0 3.69084f
C17 n16 0 3.69084f
C18 n17 0 3.69084f
C19 n18 0 3.69084f
C20 n19 0 3.69084f
C21 s2 0 1.84542f
Cl_s1 s1 0 1.13284156992f
Cl_s2 s2 0 1.67828193584f
