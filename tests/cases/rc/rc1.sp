* rc1: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1
R1 in s1 924.622
Cl_s1 s1 0 2f
