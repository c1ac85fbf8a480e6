* bal3_40: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27
R1 in n1 153.404931148
R2 in n2 153.404931148
R3 in n3 153.404931148
R4 n1 n4 193.724381021
R5 n1 n5 193.724381021
R6 n1 n6 193.724381021
R7 n2 n7 193.724381021
R8 n2 n8 193.724381021
R9 n2 n9 193.724381021
R10 n3 n10 193.724381021
R11 n3 n11 193.724381021
R12 n3 n12 193.724381021
R13 n4 s1 687.865870673
R14 n4 s2 687.865870673
R15 n4 s3 687.865870673
R16 n5 s4 687.865870673
R17 n5 s5 687.865870673
R18 n5 s6 687.865870673
R19 n6 s7 687.865870673
R20 n6 s8 687.865870673
R21 n6 s9 687.865870673
R22 n7 s10 687.865870673
R23 n7 s11 687.865870673
R24 n7 s12 687.865870673
R25 n8 s13 687.865870673
R26 n8 s14 687.865870673
R27 n8 s15 687.865870673
R28 n9 s16 687.865870673
R29 n9 s17 687.865870673
R30 n9 s18 687.865870673
R31 n10 s19 687.865870673
R32 n10 s20 687.865870673
R33 n10 s21 687.865870673
R34 n11 s22 687.865870673
R35 n11 s23 687.865870673
R36 n11 s24 687.865870673
R37 n12 s25 687.865870673
R38 n12 s26 687.865870673
R39 n12 s27 687.865870673
C0 in 0 2.14642114755f
C1 n1 0 3.29896230779f
C2 n2 0 3.29896230779f
C3 n3 0 3.29896230779f
C4 n4 0 4.97982357633f
C5 n5 0 4.97982357633f
C6 n6 0 4.97982357633f
C7 n7 0 4.97982357633f
C8 n8 0 4.97982357633f
C9 n9 0 4.97982357633f
C10 n10 0 4.97982357633f
C11 n11 0 4.97982357633f
C12 n12 0 4.97982357633f
C13 s1 0 1.37288690412f
C14 s2 0 1.37288690412f
C15 s3 0 1.37288690412f
C16 s4 0 1.37288690412f
C17 s5 0 1.37288690412f
C18 s6 0 1.37288690412f
C19 s7 0 1.37288690412f
C20 s8 0 1.37288690412f
C21 s9 0 1.37288690412f
C22 s10 0 1.37288690412f
C23 s11 0 1.37288690412f
C24 s12 0 1.37288690412f
C25 s13 0 1.37288690412f
C26 s14 0 1.37288690412f
C27 s15 0 1.37288690412f
C28 s16 0 1.37288690412f
C29 s17 0 1.37288690412f
C30 s18 0 1.37288690412f
C31 s19 0 1.37288690412f
C32 s20 0 1.37288690412f
C33 s21 0 1.37288690412f
C34 s22 0 1.37288690412f
C35 s23 0 1.37288690412f
C36 s24 0 1.37288690412f
C37 s25 0 1.37288690412f
C38 s26 0 1.37288690412f
C39 s27 0 1.37288690412f
Cl_s1 s1 0 0.618343574961f
Cl_s2 s2 0 0.618343574961f
Cl_s3 s3 0 0.618343574961f
Cl_s4 s4 0 0.618343574961f
Cl_s5 s5 0 0.618343574961f
Cl_s6 s6 0 0.618343574961f
Cl_s7 s7 0 0.618343574961f
Cl_s8 s8 0 0.618343574961f
Cl_s9 s9 0 0.618343574961f
Cl_s10 s10 0 0.618343574961f
Cl_s11 s11 0 0.618343574961f
Cl_s12 s12 0 0.618343574961f
Cl_s13 s13 0 0.618343574961f
Cl_s14 s14 0 0.618343574961f
Cl_s15 s15 0 0.618343574961f
Cl_s16 s16 0 0.618343574961f
Cl_s17 s17 0 0.618343574961f
Cl_s18 s18 0 0.618343574961f
Cl_s19 s19 0 0.618343574961f
Cl_s20 s20 0 0.618343574961f
Cl_s21 s21 0 0.618343574961f
Cl_s22 s22 0 0.618343574961f
Cl_s23 s23 0 0.618343574961f
Cl_s24 s24 0 0.618343574961f
Cl_s25 s25 0 0.618343574961f
Cl_s26 s26 0 0.618343574961f
Cl_s27 s27 0 0.618343574961f
