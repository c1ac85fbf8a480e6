* bal2_31: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
R1 in n1 230.248537237
R2 in n2 230.248537237
R3 n1 n3 166.891364221
R4 n1 n4 166.891364221
R5 n2 n5 166.891364221
R6 n2 n6 166.891364221
R7 n3 n7 403.919492315
R8 n3 n8 403.919492315
R9 n4 n9 403.919492315
R10 n4 n10 403.919492315
R11 n5 n11 403.919492315
R12 n5 n12 403.919492315
R13 n6 n13 403.919492315
R14 n6 n14 403.919492315
R15 n7 s1 409.907526227
R16 n7 s2 409.907526227
R17 n8 s3 409.907526227
R18 n8 s4 409.907526227
R19 n9 s5 409.907526227
R20 n9 s6 409.907526227
R21 n10 s7 409.907526227
R22 n10 s8 409.907526227
R23 n11 s9 409.907526227
R24 n11 s10 409.907526227
R25 n12 s11 409.907526227
R26 n12 s12 409.907526227
R27 n13 s13 409.907526227
R28 n13 s14 409.907526227
R29 n14 s15 409.907526227
R30 n14 s16 409.907526227
C0 in 0 3.41912837237f
C1 n1 0 3.19332833016f
C2 n2 0 3.19332833016f
C3 n3 0 2.4537954718f
C4 n4 0 2.4537954718f
C5 n5 0 2.4537954718f
C6 n6 0 2.4537954718f
C7 n7 0 2.49219625953f
C8 n8 0 2.49219625953f
C9 n9 0 2.49219625953f
C10 n10 0 2.49219625953f
C11 n11 0 2.49219625953f
C12 n12 0 2.49219625953f
C13 n13 0 2.49219625953f
C14 n14 0 2.49219625953f
C15 s1 0 0.818119779813f
C16 s2 0 0.818119779813f
C17 s3 0 0.818119779813f
C18 s4 0 0.818119779813f
C19 s5 0 0.818119779813f
C20 s6 0 0.818119779813f
C21 s7 0 0.818119779813f
C22 s8 0 0.818119779813f
C23 s9 0 0.818119779813f
C24 s10 0 0.818119779813f
C25 s11 0 0.818119779813f
C26 s12 0 0.818119779813f
C27 s13 0 0.818119779813f
C28 s14 0 0.818119779813f
C29 s15 0 0.818119779813f
C30 s16 0 0.818119779813f
Cl_s1 s1 0 0.712338762637f
Cl_s2 s2 0 0.712338762637f
Cl_s3 s3 0 0.712338762637f
Cl_s4 s4 0 0.712338762637f
Cl_s5 s5 0 0.712338762637f
Cl_s6 s6 0 0.712338762637f
Cl_s7 s7 0 0.712338762637f
Cl_s8 s8 0 0.712338762637f
Cl_s9 s9 0 0.712338762637f
Cl_s10 s10 0 0.712338762637f
Cl_s11 s11 0 0.712338762637f
Cl_s12 s12 0 0.712338762637f
Cl_s13 s13 0 0.712338762637f
Cl_s14 s14 0 0.712338762637f
Cl_s15 s15 0 0.712338762637f
Cl_s16 s16 0 0.712338762637f
