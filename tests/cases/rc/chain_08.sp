* chain_08: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 44.5673205849
R2 n1 n2 316.515391719
R3 n2 n3 360.357156408
R4 n3 n4 24.7627334443
R5 n4 n5 55.9834799108
R6 n5 n6 27.6783272
R7 n6 s1 523.754567912
C0 in 0 0.330906315672f
C1 n1 0 1.73791197903f
C2 n2 0 3.08769527221f
C3 n3 0 1.86454954888f
C4 n4 0 0.432723266584f
C5 n5 0 0.371901776315f
C6 n6 0 1.23294089329f
C7 s1 0 1.10990244353f
Cl_s1 s1 0 0.374372068642f
