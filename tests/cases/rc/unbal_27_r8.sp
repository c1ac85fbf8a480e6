* unbal_27_r8: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
R1 in n1 24.1300723685
R2 n1 n2 577.338402751
R3 n2 n3 341.852659651
R4 n2 n4 98.867266532
R5 n1 n5 173.976875508
R6 n1 s1 209.137985111
R7 n5 s2 80.2997492421
R8 n4 n6 715.08623483
R9 in n7 283.287948262
R10 n4 n8 218.131672079
R11 n8 s3 99.460450073
R12 n8 s4 347.162378066
R13 n6 s5 131.204037732
R14 n5 n9 166.662874827
R15 in s6 377.067519064
R16 n5 n10 230.31492117
R17 n3 n11 143.425140677
R18 n11 s7 214.075442755
R19 n7 n12 22.6666890605
R20 n11 s8 130.925063282
R21 n12 s9 148.924371637
R22 n8 s10 62.6106039742
R23 n2 s11 66.4905673144
R24 in s12 278.310504951
R25 n9 s13 186.575110052
R26 n10 s14 146.641852681
C0 in 0 3.78686354252f
C1 n1 0 3.03451183768f
C2 n2 0 3.89968599285f
C3 n3 0 2.15720508774f
C4 n4 0 3.86903270401f
C5 n5 0 2.74467159539f
C6 s1 0 0.929680948139f
C7 s2 0 0.170165366297f
C8 n6 0 2.28508066194f
C9 n7 0 1.39227621694f
C10 n8 0 4.25555109906f
C11 s3 0 0.738480363119f
C12 s4 0 1.61914975469f
C13 s5 0 0.769722118077f
C14 n9 0 1.17268452258f
C15 s6 0 1.75862599052f
C16 n10 0 1.3164960003f
C17 n11 0 2.50449567114f
C18 s7 0 1.58948115139f
C19 n12 0 0.794989897832f
C20 s8 0 0.277446835901f
C21 s9 0 0.662013411627f
C22 s10 0 0.27832287681f
C23 s11 0 0.493683451646f
C24 s12 0 0.589775303987f
C25 s13 0 0.395376352275f
C26 s14 0 0.292677232183f
Cl_s1 s1 0 1.09840379754f
Cl_s2 s2 0 1.41180404135f
Cl_s3 s3 0 1.4510877994f
Cl_s4 s4 0 1.99647683311f
Cl_s5 s5 0 0.980691739177f
Cl_s6 s6 0 0.341431101221f
Cl_s7 s7 0 0.806854385199f
Cl_s8 s8 0 1.60610467057f
Cl_s9 s9 0 0.316368279547f
Cl_s10 s10 0 1.11564974692f
Cl_s11 s11 0 0.454434097492f
Cl_s12 s12 0 1.80678192089f
Cl_s13 s13 0 1.18840893293f
Cl_s14 s14 0 0.422184592389f
