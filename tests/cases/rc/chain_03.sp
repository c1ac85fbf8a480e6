* chain_03: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in n1 188.502132679
R2 n1 s1 423.708250293
C0 in 0 1.10586734476f
C1 n1 0 1.95153149644f
C2 s1 0 0.845664151681f
Cl_s1 s1 0 1.0552499914f
