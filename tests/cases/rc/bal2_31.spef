*SPEF "IEEE 1481-1998"
*DESIGN "bal2_31"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla trees"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
s1 O
s2 O
s3 O
s4 O
s5 O
s6 O
s7 O
s8 O
s9 O
s10 O
s11 O
s12 O
s13 O
s14 O
s15 O
s16 O

*D_NET bal2_31 52.6484534731
*CONN
*P in I
*P s1 O *L 0.712338762637
*P s2 O *L 0.712338762637
*P s3 O *L 0.712338762637
*P s4 O *L 0.712338762637
*P s5 O *L 0.712338762637
*P s6 O *L 0.712338762637
*P s7 O *L 0.712338762637
*P s8 O *L 0.712338762637
*P s9 O *L 0.712338762637
*P s10 O *L 0.712338762637
*P s11 O *L 0.712338762637
*P s12 O *L 0.712338762637
*P s13 O *L 0.712338762637
*P s14 O *L 0.712338762637
*P s15 O *L 0.712338762637
*P s16 O *L 0.712338762637
*CAP
1 in 3.41912837237
2 bal2_31:1 3.19332833016
3 bal2_31:2 3.19332833016
4 bal2_31:3 2.4537954718
5 bal2_31:4 2.4537954718
6 bal2_31:5 2.4537954718
7 bal2_31:6 2.4537954718
8 bal2_31:7 2.49219625953
9 bal2_31:8 2.49219625953
10 bal2_31:9 2.49219625953
11 bal2_31:10 2.49219625953
12 bal2_31:11 2.49219625953
13 bal2_31:12 2.49219625953
14 bal2_31:13 2.49219625953
15 bal2_31:14 2.49219625953
16 s1 0.818119779813
17 s2 0.818119779813
18 s3 0.818119779813
19 s4 0.818119779813
20 s5 0.818119779813
21 s6 0.818119779813
22 s7 0.818119779813
23 s8 0.818119779813
24 s9 0.818119779813
25 s10 0.818119779813
26 s11 0.818119779813
27 s12 0.818119779813
28 s13 0.818119779813
29 s14 0.818119779813
30 s15 0.818119779813
31 s16 0.818119779813
*RES
1 in bal2_31:1 230.248537237
2 in bal2_31:2 230.248537237
3 bal2_31:1 bal2_31:3 166.891364221
4 bal2_31:1 bal2_31:4 166.891364221
5 bal2_31:2 bal2_31:5 166.891364221
6 bal2_31:2 bal2_31:6 166.891364221
7 bal2_31:3 bal2_31:7 403.919492315
8 bal2_31:3 bal2_31:8 403.919492315
9 bal2_31:4 bal2_31:9 403.919492315
10 bal2_31:4 bal2_31:10 403.919492315
11 bal2_31:5 bal2_31:11 403.919492315
12 bal2_31:5 bal2_31:12 403.919492315
13 bal2_31:6 bal2_31:13 403.919492315
14 bal2_31:6 bal2_31:14 403.919492315
15 bal2_31:7 s1 409.907526227
16 bal2_31:7 s2 409.907526227
17 bal2_31:8 s3 409.907526227
18 bal2_31:8 s4 409.907526227
19 bal2_31:9 s5 409.907526227
20 bal2_31:9 s6 409.907526227
21 bal2_31:10 s7 409.907526227
22 bal2_31:10 s8 409.907526227
23 bal2_31:11 s9 409.907526227
24 bal2_31:11 s10 409.907526227
25 bal2_31:12 s11 409.907526227
26 bal2_31:12 s12 409.907526227
27 bal2_31:13 s13 409.907526227
28 bal2_31:13 s14 409.907526227
29 bal2_31:14 s15 409.907526227
30 bal2_31:14 s16 409.907526227
*END
