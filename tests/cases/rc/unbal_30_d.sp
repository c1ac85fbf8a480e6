* unbal_30_d: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 147.913249628
R2 n1 s1 587.283356638
R3 n1 n2 154.493611083
R4 n2 n3 18.3675300978
R5 n3 n4 280.4503565
R6 n4 n5 13.4715268225
R7 n5 n6 30.179348367
R8 n6 n7 12.0622967458
R9 n7 n8 73.8345120377
R10 n8 n9 226.663350641
R11 n9 n10 257.533876295
R12 n10 n11 353.679652612
R13 n11 n12 119.83621691
R14 n12 n13 188.08314717
R15 n13 n14 542.682522991
R16 n14 n15 117.960059119
R17 n15 n16 389.515340639
R18 n16 n17 109.962751011
R19 n17 n18 220.254651441
R20 n18 n19 156.924259702
R21 n19 n20 33.2352287048
R22 n20 n21 99.104081913
R23 n21 n22 366.837722789
R24 n22 n23 109.166379218
R25 n23 n24 73.4500532733
R26 n24 n25 352.17209874
R27 n25 n26 77.2768985895
R28 n26 n27 271.502550347
R29 n27 s2 438.806958041
C0 in 0 0.689860759639f
C1 n1 0 3.08148289995f
C2 s1 0 1.24452801467f
C3 n2 0 1.22874329514f
C4 n3 0 0.675959090675f
C5 n4 0 0.673342032824f
C6 n5 0 0.21318834917f
C7 n6 0 0.187776757334f
C8 n7 0 0.397981371129f
C9 n8 0 1.35194729535f
C10 n9 0 1.52158910242f
C11 n10 0 2.16354868913f
C12 n11 0 1.90349419297f
C13 n12 0 1.35735748496f
C14 n13 0 2.25342250684f
C15 n14 0 1.70017360715f
C16 n15 0 2.36684249489f
C17 n16 0 2.3295434087f
C18 n17 0 1.8050081317f
C19 n18 0 2.02403450115f
C20 n19 0 0.926865628306f
C21 n20 0 0.39277621669f
C22 n21 0 0.929956593324f
C23 n22 0 1.37259420355f
C24 n23 0 1.18579259668f
C25 n24 0 2.11086709146f
C26 n25 0 2.13928089933f
C27 n26 0 1.78068060873f
C28 n27 0 2.08270923189f
C29 s2 0 0.875799122785f
Cl_s1 s1 0 0.667090121138f
Cl_s2 s2 0 0.383824606213f
