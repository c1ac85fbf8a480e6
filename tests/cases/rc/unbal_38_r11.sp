* unbal_38_r11: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
R1 in n1 259.854988859
R2 n1 n2 20.7700469827
R3 n1 n3 195.995084413
R4 n1 n4 198.922234778
R5 n2 n5 482.47098762
R6 n4 n6 149.860077761
R7 n1 n7 594.743190101
R8 n4 n8 103.554594922
R9 n8 s1 76.5405433709
R10 n7 n9 318.882530699
R11 n8 n10 313.32739558
R12 n10 n11 783.895666094
R13 n6 n12 579.512581319
R14 n3 n13 408.806195299
R15 n13 n14 15.5840953745
R16 n6 n15 129.385709667
R17 n3 n16 203.814713587
R18 n1 n17 624.793750392
R19 n7 s2 385.642218743
R20 n17 n18 509.889401768
R21 n5 s3 358.777099088
R22 n18 s4 26.1912309956
R23 n8 n19 218.505087148
R24 n14 s5 160.772725745
R25 n12 n20 111.368771357
R26 n19 s6 39.8370266747
R27 n11 s7 698.63527028
R28 n8 s8 333.392304005
R29 n16 s9 880.153802165
R30 n19 s10 134.288361935
R31 n14 s11 591.995221761
R32 n15 n21 69.8083367571
R33 n21 s12 126.433457843
R34 n20 s13 208.845305906
R35 n10 s14 122.67562322
R36 n9 s15 222.424924913
R37 n19 s16 225.904946634
C0 in 0 0.518635283976f
C1 n1 0 4.63269265021f
C2 n2 0 1.1442669325f
C3 n3 0 2.77078845526f
C4 n4 0 2.3161448461f
C5 n5 0 2.61728889751f
C6 n6 0 2.85490502056f
C7 n7 0 2.59316243934f
C8 n8 0 4.68123359445f
C9 s1 0 0.356981660034f
C10 n9 0 1.94132517447f
C11 n10 0 3.13937976015f
C12 n11 0 2.95893050414f
C13 n12 0 1.88141722213f
C14 n13 0 0.938995765707f
C15 n14 0 2.44794132543f
C16 n15 0 1.37020922014f
C17 n16 0 3.26996414126f
C18 n17 0 2.32752390937f
C19 s2 0 0.769689519947f
C20 n18 0 1.19694825764f
C21 s3 0 1.59487160343f
C22 s4 0 0.116427861978f
C23 n19 0 3.7101869228f
C24 s5 0 1.19371570107f
C25 n20 0 1.07018334828f
C26 s6 0 0.295784524429f
C27 s7 0 1.39438116385f
C28 s8 0 1.55492674711f
C29 s9 0 1.75666751342f
C30 s10 0 0.787816626446f
C31 s11 0 1.18154210276f
C32 n21 0 1.15127287549f
C33 s12 0 0.741735015549f
C34 s13 0 0.416826881067f
C35 s14 0 0.91084987766f
C36 s15 0 1.30487892962f
C37 s16 0 1.00421511121f
Cl_s1 s1 0 1.49341462139f
Cl_s2 s2 0 1.40448775516f
Cl_s3 s3 0 1.80056328145f
Cl_s4 s4 0 1.38787757879f
Cl_s5 s5 0 1.7757773981f
Cl_s6 s6 0 0.451212174625f
Cl_s7 s7 0 1.49817178149f
Cl_s8 s8 0 1.87647680532f
Cl_s9 s9 0 0.450623535672f
Cl_s10 s10 0 0.642308505706f
Cl_s11 s11 0 0.476836586567f
Cl_s12 s12 0 1.32650660036f
Cl_s13 s13 0 0.917864136124f
Cl_s14 s14 0 1.07351772965f
Cl_s15 s15 0 1.87028061127f
Cl_s16 s16 0 0.373242896505f
