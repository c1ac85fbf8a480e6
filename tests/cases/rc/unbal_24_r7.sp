* unbal_24_r7: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
R1 in n1 550.50361398
R2 n1 n2 384.79638898
R3 n2 n3 141.697086888
R4 n3 n4 210.853401384
R5 n2 s1 326.040207249
R6 n2 n5 19.3966130555
R7 n2 n6 210.904990351
R8 n4 n7 290.802645656
R9 n5 n8 600.923103159
R10 n8 s2 150.535148278
R11 n2 s3 56.9936235664
R12 n7 s4 120.000890643
R13 n1 n9 203.375120733
R14 n6 n10 84.0781024556
R15 n2 n11 311.865324193
R16 n4 s5 102.636620279
R17 n9 n12 171.302992339
R18 n9 s6 621.402579553
R19 n12 n13 240.878477688
R20 n9 s7 183.323969039
R21 n11 s8 92.3259373708
R22 n10 s9 262.77799058
R23 n13 s10 521.943394007
C0 in 0 1.16658706914f
C1 n1 0 3.82565464286f
C2 n2 0 6.76022822231f
C3 n3 0 1.76858716804f
C4 n4 0 1.73520912564f
C5 s1 0 1.52063689772f
C6 n5 0 1.35965612103f
C7 n6 0 1.93969330569f
C8 n7 0 1.47139295673f
C9 n8 0 1.97552154703f
C10 s2 0 0.702089177304f
C11 s3 0 0.423169931323f
C12 s4 0 0.890990350755f
C13 n9 0 4.61275403229f
C14 n10 0 1.59933709139f
C15 n11 0 1.30794842637f
C16 s5 0 0.217500032691f
C17 n12 0 2.6850401176f
C18 s6 0 1.31683098099f
C19 n13 0 2.51920295012f
C20 s7 0 1.07548910981f
C21 s8 0 0.685507573159f
C22 s9 0 1.22558475765f
C23 s10 0 1.10606433602f
Cl_s1 s1 0 0.929186413631f
Cl_s2 s2 0 1.31628167661f
Cl_s3 s3 0 0.69984410902f
Cl_s4 s4 0 1.60709049609f
Cl_s5 s5 0 1.84842572814f
Cl_s6 s6 0 1.57577691883f
Cl_s7 s7 0 1.51020731119f
Cl_s8 s8 0 1.64373974478f
Cl_s9 s9 0 0.954215050534f
Cl_s10 s10 0 0.626195160777f
