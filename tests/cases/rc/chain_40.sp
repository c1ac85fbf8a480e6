* chain_40: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 379.423612977
R2 n1 n2 330.255553901
R3 n2 n3 124.488405776
R4 n3 n4 78.6181637077
R5 n4 n5 222.260844335
R6 n5 n6 73.7306220593
R7 n6 n7 301.234476132
R8 n7 n8 150.006301258
R9 n8 n9 174.471386833
R10 n9 n10 21.5812663454
R11 n10 n11 168.959771155
R12 n11 n12 817.012745098
R13 n12 n13 56.7274881758
R14 n13 n14 89.1990475836
R15 n14 n15 323.33938419
R16 n15 n16 115.303564434
R17 n16 n17 111.227873621
R18 n17 n18 84.8075300898
R19 n18 n19 230.499884549
R20 n19 n20 22.8205156535
R21 n20 n21 299.022453173
R22 n21 n22 99.1912340026
R23 n22 n23 232.971697843
R24 n23 n24 232.353172614
R25 n24 n25 408.072311273
R26 n25 n26 100.859278905
R27 n26 n27 170.928314402
R28 n27 n28 123.47614908
R29 n28 n29 22.8892825739
R30 n29 n30 98.9033786027
R31 n30 n31 275.368075399
R32 n31 n32 42.0024183604
R33 n32 n33 644.26928451
R34 n33 n34 208.402593858
R35 n34 n35 521.07380987
R36 n35 n36 9.01522139285
R37 n36 n37 431.289536639
R38 n37 n38 76.7052151873
R39 n38 s1 369.661682804
C0 in 0 0.804046820737f
C1 n1 0 2.34434390611f
C2 n2 0 2.12090542432f
C3 n3 0 1.04182996394f
C4 n4 0 2.11147827385f
C5 n5 0 1.99413296197f
C6 n6 0 1.68295373243f
C7 n7 0 2.03870007784f
C8 n8 0 1.47520020006f
C9 n9 0 0.902186282617f
C10 n10 0 0.87768550106f
C11 n11 0 2.38172329452f
C12 n12 0 1.74386690051f
C13 n13 0 0.636515845471f
C14 n14 0 2.03133585965f
C15 n15 0 2.18448071974f
C16 n16 0 1.32897021559f
C17 n17 0 1.1500620619f
C18 n18 0 1.84978370511f
C19 n19 0 1.48613044512f
C20 n20 0 1.52850623085f
C21 n21 0 2.13110877523f
C22 n22 0 2.46626475493f
C23 n23 0 2.22216916507f
C24 n24 0 1.30684282031f
C25 n25 0 1.56332341751f
C26 n26 0 1.75163519173f
C27 n27 0 1.72715437055f
C28 n28 0 0.858668010632f
C29 n29 0 0.868626537122f
C30 n30 0 1.95843770803f
C31 n31 0 1.4108068479f
C32 n32 0 1.55200175556f
C33 n33 0 2.58790390046f
C34 n34 0 2.32683704451f
C35 n35 0 1.17115837391f
C36 n36 0 0.980894096798f
C37 n37 0 1.07650539183f
C38 n38 0 0.945908143134f
C39 s1 0 0.783360050986f
Cl_s1 s1 0 0.886735147027f
