*SPEF "IEEE 1481-1998"
*DESIGN "bal3_40"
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
s17 O
s18 O
s19 O
s20 O
s21 O
s22 O
s23 O
s24 O
s25 O
s26 O
s27 O

*D_NET bal3_40 93.929666669
*CONN
*P in I
*P s1 O *L 0.618343574961
*P s2 O *L 0.618343574961
*P s3 O *L 0.618343574961
*P s4 O *L 0.618343574961
*P s5 O *L 0.618343574961
*P s6 O *L 0.618343574961
*P s7 O *L 0.618343574961
*P s8 O *L 0.618343574961
*P s9 O *L 0.618343574961
*P s10 O *L 0.618343574961
*P s11 O *L 0.618343574961
*P s12 O *L 0.618343574961
*P s13 O *L 0.618343574961
*P s14 O *L 0.618343574961
*P s15 O *L 0.618343574961
*P s16 O *L 0.618343574961
*P s17 O *L 0.618343574961
*P s18 O *L 0.618343574961
*P s19 O *L 0.618343574961
*P s20 O *L 0.618343574961
*P s21 O *L 0.618343574961
*P s22 O *L 0.618343574961
*P s23 O *L 0.618343574961
*P s24 O *L 0.618343574961
*P s25 O *L 0.618343574961
*P s26 O *L 0.618343574961
*P s27 O *L 0.618343574961
*CAP
1 in 2.14642114755
2 bal3_40:1 3.29896230779
3 bal3_40:2 3.29896230779
4 bal3_40:3 3.29896230779
5 bal3_40:4 4.97982357633
6 bal3_40:5 4.97982357633
7 bal3_40:6 4.97982357633
8 bal3_40:7 4.97982357633
9 bal3_40:8 4.97982357633
10 bal3_40:9 4.97982357633
11 bal3_40:10 4.97982357633
12 bal3_40:11 4.97982357633
13 bal3_40:12 4.97982357633
14 s1 1.37288690412
15 s2 1.37288690412
16 s3 1.37288690412
17 s4 1.37288690412
18 s5 1.37288690412
19 s6 1.37288690412
20 s7 1.37288690412
21 s8 1.37288690412
22 s9 1.37288690412
23 s10 1.37288690412
24 s11 1.37288690412
25 s12 1.37288690412
26 s13 1.37288690412
27 s14 1.37288690412
28 s15 1.37288690412
29 s16 1.37288690412
30 s17 1.37288690412
31 s18 1.37288690412
32 s19 1.37288690412
33 s20 1.37288690412
34 s21 1.37288690412
35 s22 1.37288690412
36 s23 1.37288690412
37 s24 1.37288690412
38 s25 1.37288690412
39 s26 1.37288690412
40 s27 1.37288690412
*RES
1 in bal3_40:1 153.404931148
2 in bal3_40:2 153.404931148
3 in bal3_40:3 153.404931148
4 bal3_40:1 bal3_40:4 193.724381021
5 bal3_40:1 bal3_40:5 193.724381021
6 bal3_40:1 bal3_40:6 193.724381021
7 bal3_40:2 bal3_40:7 193.724381021
8 bal3_40:2 bal3_40:8 193.724381021
9 bal3_40:2 bal3_40:9 193.724381021
10 bal3_40:3 bal3_40:10 193.724381021
11 bal3_40:3 bal3_40:11 193.724381021
12 bal3_40:3 bal3_40:12 193.724381021
13 bal3_40:4 s1 687.865870673
14 bal3_40:4 s2 687.865870673
15 bal3_40:4 s3 687.865870673
16 bal3_40:5 s4 687.865870673
17 bal3_40:5 s5 687.865870673
18 bal3_40:5 s6 687.865870673
19 bal3_40:6 s7 687.865870673
20 bal3_40:6 s8 687.865870673
21 bal3_40:6 s9 687.865870673
22 bal3_40:7 s10 687.865870673
23 bal3_40:7 s11 687.865870673
24 bal3_40:7 s12 687.865870673
25 bal3_40:8 s13 687.865870673
26 bal3_40:8 s14 687.865870673
27 bal3_40:8 s15 687.865870673
28 bal3_40:9 s16 687.865870673
29 bal3_40:9 s17 687.865870673
30 bal3_40:9 s18 687.865870673
31 bal3_40:10 s19 687.865870673
32 bal3_40:10 s20 687.865870673
33 bal3_40:10 s21 687.865870673
34 bal3_40:11 s22 687.865870673
35 bal3_40:11 s23 687.865870673
36 bal3_40:11 s24 687.865870673
37 bal3_40:12 s25 687.865870673
38 bal3_40:12 s26 687.865870673
39 bal3_40:12 s27 687.865870673
*END
