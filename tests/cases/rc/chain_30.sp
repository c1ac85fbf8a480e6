* chain_30: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 110.383516206
R2 n1 n2 234.314079032
R3 n2 n3 349.124246227
R4 n3 n4 10.1993675785
R5 n4 n5 186.143623298
R6 n5 n6 489.213207519
R7 n6 n7 112.780097746
R8 n7 n8 250.627931715
R9 n8 n9 202.034271419
R10 n9 n10 291.6917827
R11 n10 n11 262.139133236
R12 n11 n12 189.85627286
R13 n12 n13 914.237994108
R14 n13 n14 197.823954968
R15 n14 n15 270.743935477
R16 n15 n16 394.336557775
R17 n16 n17 96.0261743025
R18 n17 n18 29.1928793688
R19 n18 n19 104.760303577
R20 n19 n20 106.026112419
R21 n20 n21 242.515447265
R22 n21 n22 192.281890432
R23 n22 n23 159.040266081
R24 n23 n24 41.4261361443
R25 n24 n25 611.193641677
R26 n25 n26 433.723030424
R27 n26 n27 660.342575599
R28 n27 n28 196.379650818
R29 n28 s1 209.40989015
C0 in 0 0.220310514435f
C1 n1 0 1.26190673638f
C2 n2 0 2.66989604172f
C3 n3 0 1.67586921253f
C4 n4 0 1.13960029721f
C5 n5 0 2.12873581873f
C6 n6 0 1.87408185633f
C7 n7 0 1.95149312263f
C8 n8 0 2.61419326661f
C9 n9 0 2.11820901692f
C10 n10 0 1.84073708655f
C11 n11 0 1.60153250442f
C12 n12 0 2.20362228256f
C13 n13 0 2.74733698374f
C14 n14 0 2.12617988886f
C15 n15 0 3.04270585115f
C16 n16 0 2.28702978064f
C17 n17 0 0.619124828062f
C18 n18 0 0.659860415114f
C19 n19 0 0.983098386566f
C20 n20 0 1.62558219588f
C21 n21 0 2.02787527438f
C22 n22 0 2.07764653245f
C23 n23 0 1.3650039987f
C24 n24 0 1.40401111869f
C25 n25 0 2.1389737249f
C26 n26 0 2.31846395984f
C27 n27 0 2.85744207215f
C28 n28 0 2.68661717042f
C29 s1 0 1.22852487606f
Cl_s1 s1 0 0.728420260492f
