* chain_05 as tla trees wrote it, then R4 raised to 1e15 ohm: a NAME.sp changed after its proof (stale-result test)
* driver in; sinks s1
R1 in n1 357.594626541
R2 n1 n2 117.104227082
R3 n2 n3 99.4118829036
R4 n3 s1 1e15
C0 in 0 1.6678052935f
C1 n1 0 2.1883686374f
C2 n2 0 1.25868310236f
C3 n3 0 1.5634773118f
C4 s1 0 0.82535755333f
Cl_s1 s1 0 1.20113429575f
