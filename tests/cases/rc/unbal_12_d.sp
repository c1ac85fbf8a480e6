* unbal_12_d: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2
R1 in n1 349.683779899
R2 n1 s1 180.563830324
R3 n1 n2 105.970461885
R4 n2 n3 902.012461532
R5 n3 n4 143.025484678
R6 n4 n5 141.953836924
R7 n5 n6 94.5775697265
R8 n6 n7 472.639545858
R9 n7 n8 256.006514206
R10 n8 n9 736.489697228
R11 n9 s2 303.664331486
C0 in 0 1.63090945971f
C1 n1 0 2.48553183407f
C2 s1 0 0.360380894848f
C3 n2 0 2.29453590984f
C4 n3 0 2.63936829504f
C5 n4 0 1.67186079654f
C6 n5 0 1.03320881294f
C7 n6 0 1.20200510157f
C8 n7 0 2.13960881026f
C9 n8 0 2.60795905133f
C10 n9 0 2.81981231525f
C11 s2 0 1.34987885373f
Cl_s1 s1 0 1.80720499824f
Cl_s2 s2 0 0.946086565578f
