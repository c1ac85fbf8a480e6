* unbal_35_r10: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17
R1 in n1 231.34492452
R2 n1 s1 446.490972232
R3 in n2 647.78298189
R4 n2 n3 578.277493815
R5 in n4 51.9430128814
R6 n4 n5 241.025273301
R7 n2 n6 210.556716559
R8 n3 n7 34.0316488868
R9 n7 n8 481.393803799
R10 n3 s2 85.5558833664
R11 n2 n9 207.914587508
R12 n2 s3 56.1404729576
R13 n6 n10 157.066358114
R14 n10 n11 73.16946972
R15 n9 n12 417.984114486
R16 n5 n13 126.259705769
R17 n11 n14 84.3221105258
R18 n1 n15 190.537380208
R19 n13 s4 394.900569637
R20 n2 s5 187.323265865
R21 n1 s6 29.5152134639
R22 n3 s7 205.083329398
R23 n14 s8 109.813040364
R24 n15 n16 17.1215177466
R25 n9 s9 61.5232155884
R26 n10 s10 159.672196997
R27 n12 s11 146.030378049
R28 n16 s12 843.968475327
R29 n8 s13 252.354042559
R30 in n17 593.469004411
R31 n14 s14 215.512448714
R32 n11 s15 484.244339662
R33 in s16 113.700753006
R34 n17 s17 181.567401831
C0 in 0 4.3497219907f
C1 n1 0 2.62458662679f
C2 s1 0 0.946171072205f
C3 n2 0 6.3980843543f
C4 n3 0 3.13015878742f
C5 n4 0 1.18150333022f
C6 n5 0 2.00889069431f
C7 n6 0 2.40144927603f
C8 n7 0 1.2197848085f
C9 n8 0 1.52379901815f
C10 s2 0 0.501922478129f
C11 n9 0 2.09694551705f
C12 s3 0 0.249561207643f
C13 n10 0 2.44418907943f
C14 n11 0 1.70101963252f
C15 n12 0 1.74246380427f
C16 n13 0 1.77430566227f
C17 n14 0 1.49420239761f
C18 n15 0 0.480731909174f
C19 s4 0 0.836844457392f
C20 s5 0 1.39084986339f
C21 s6 0 0.219146460129f
C22 s7 0 1.20314265792f
C23 s8 0 0.64422960972f
C24 n16 0 1.7848916756f
C25 s9 0 0.286941517059f
C26 s10 0 0.936733531953f
C27 s11 0 0.856702383853f
C28 s12 0 1.68444651299f
C29 s13 0 0.50366441337f
C30 n17 0 2.60574954081f
C31 s14 0 0.456698247792f
C32 s15 0 0.966485968644f
C33 s16 0 0.530295210453f
C34 s17 0 1.34811335296f
Cl_s1 s1 0 0.95512352787f
Cl_s2 s2 0 1.41633810115f
Cl_s3 s3 0 0.891765744078f
Cl_s4 s4 0 0.653697319759f
Cl_s5 s5 0 1.66690968557f
Cl_s6 s6 0 1.60993412714f
Cl_s7 s7 0 0.907867084541f
Cl_s8 s8 0 1.29431897031f
Cl_s9 s9 0 1.77762365857f
Cl_s10 s10 0 1.7117336405f
Cl_s11 s11 0 1.12339980172f
Cl_s12 s12 0 1.57057974513f
Cl_s13 s13 0 1.88219042717f
Cl_s14 s14 0 0.568110626593f
Cl_s15 s15 0 1.01074469039f
Cl_s16 s16 0 0.937450065202f
Cl_s17 s17 0 0.840922679365f
