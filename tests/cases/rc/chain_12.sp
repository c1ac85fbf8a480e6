* chain_12: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 246.910695074
R2 n1 n2 381.166196625
R3 n2 n3 110.453317763
R4 n3 n4 225.454225111
R5 n4 n5 317.525132943
R6 n5 n6 205.277908131
R7 n6 n7 98.606841815
R8 n7 n8 354.252387652
R9 n8 n9 80.9746433808
R10 n9 n10 364.164599026
R11 n10 s1 129.692812104
C0 in 0 1.15158040335f
C1 n1 0 1.91233639074f
C2 n2 0 1.27590530558f
C3 n3 0 1.56665770834f
C4 n4 0 2.46300265552f
C5 n5 0 2.9356549144f
C6 n6 0 1.96249757833f
C7 n7 0 2.09055417058f
C8 n8 0 2.25344299487f
C9 n9 0 2.29967310398f
C10 n10 0 2.30332880694f
C11 s1 0 0.604881456552f
Cl_s1 s1 0 0.52369440091f
