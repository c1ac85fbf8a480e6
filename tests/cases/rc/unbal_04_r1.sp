* unbal_04_r1: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 300.755060058
R2 n1 n2 274.185950387
R3 n2 s1 169.735026541
C0 in 0 1.33694627136f
C1 n1 0 1.91798112043f
C2 n2 0 1.57680301597f
C3 s1 0 0.995768166896f
Cl_s1 s1 0 1.66269610856f
