* unbal_39_e9: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 6.26555
R2 n1 s1 6.26555
R3 n1 n2 924.622
R4 n2 n3 924.622
R5 n3 n4 924.622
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
R21 n19 n20 924.622
R22 n20 n21 924.622
R23 n21 n22 924.622
R24 n22 n23 924.622
R25 n23 n24 924.622
R26 n24 n25 924.622
R27 n25 n26 924.622
R28 n26 n27 924.622
R29 n27 n28 924.622
R30 n28 n29 924.622
R31 n29 n30 924.622
R32 n30 n31 924.622
R33 n31 n32 924.622
R34 n32 n33 924.622
R35 n33 n34 924.622
R36 n34 n35 924.622
R37 n35 n36 924.622
R38 n36 s2 924.622
C0 in 0 0.0367575f
C1 n1 0 1.918935f
C2 s1 0 0.0367575f
C3 n2 0 3.69084f
C4 n3 0 3.69084f
C5 n4 0 3.69084f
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
C21 n20 0 3.69084f
C22 n21 0 3.69084f
C23 n22 0 3.69084f
C24 n23 0 3.69084f
C25 n24 0 3.69084f
C26 n25 0 3.69084f
C27 n26 0 3.69084f
C28 n27 0 3.69084f
C29 n28 0 3.69084f
C30 n29 0 3.69084f
C31 n30 0 3.69084f
C32 n31 0 3.69084f
C33 n32 0 3.69084f
C34 n33 0 3.69084f
C35 n34 0 3.69084f
C36 n35 0 3.69084f
C37 n36 0 3.69084f
C38 s2 0 1.84542f
Cl_s1 s1 0 0.3f
Cl_s2 s2 0 2f
