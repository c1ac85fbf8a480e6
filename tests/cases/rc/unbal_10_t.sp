* unbal_10_t: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5
R1 in n1 126.58258059
R2 n1 n2 7.60074283853
R3 n2 n3 53.8716819433
R4 n3 n4 472.699961428
R5 n4 s1 93.1951004672
R6 n1 s2 186.623191546
R7 n2 s3 160.080450886
R8 n3 s4 185.216184914
R9 n4 s5 82.7519507886
C0 in 0 0.93985850667f
C1 n1 0 2.37010096061f
C2 n2 0 1.54921002038f
C3 n3 0 2.14109645294f
C4 n4 0 1.58115302843f
C5 s1 0 0.414280119025f
C6 s2 0 1.38565190644f
C7 s3 0 1.18857565406f
C8 s4 0 0.823341385401f
C9 s5 0 0.165161660683f
Cl_s1 s1 0 0.891399385273f
Cl_s2 s2 0 0.853551215801f
Cl_s3 s3 0 0.726317197083f
Cl_s4 s4 0 1.31790781514f
Cl_s5 s5 0 0.798293040701f
