* unbal_11_r4: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6
R1 in n1 195.562107516
R2 n1 n2 220.939200328
R3 in s1 15.8781784149
R4 n1 n3 536.926117092
R5 n2 n4 231.443459196
R6 n2 s2 236.27110078
R7 n3 s3 148.306514677
R8 n4 s4 393.9843851
R9 n4 s5 282.789755809
R10 n3 s6 29.8904482552
C0 in 0 1.56991546909f
C1 n1 0 3.03080142776f
C2 n2 0 1.40358284789f
C3 s1 0 0.117893322953f
C4 n3 0 2.46090292985f
C5 n4 0 3.61837395492f
C6 s2 0 0.500688467762f
C7 s3 0 1.10115577329f
C8 s4 0 1.83752549467f
C9 s5 0 1.31891873278f
C10 s6 0 0.221932527603f
Cl_s1 s1 0 0.536837517037f
Cl_s2 s2 0 0.602392717884f
Cl_s3 s3 0 0.780313304209f
Cl_s4 s4 0 1.07848703385f
Cl_s5 s5 0 0.619076576359f
Cl_s6 s6 0 1.49256606011f
