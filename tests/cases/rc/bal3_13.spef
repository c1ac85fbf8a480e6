*SPEF "IEEE 1481-1998"
*DESIGN "bal3_13"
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

*D_NET bal3_13 24.812689354
*CONN
*P in I
*P s1 O *L 1.74490800755
*P s2 O *L 1.74490800755
*P s3 O *L 1.74490800755
*P s4 O *L 1.74490800755
*P s5 O *L 1.74490800755
*P s6 O *L 1.74490800755
*P s7 O *L 1.74490800755
*P s8 O *L 1.74490800755
*P s9 O *L 1.74490800755
*CAP
1 in 4.96105570786
2 bal3_13:1 4.13544822566
3 bal3_13:2 4.13544822566
4 bal3_13:3 4.13544822566
5 s1 0.827254329903
6 s2 0.827254329903
7 s3 0.827254329903
8 s4 0.827254329903
9 s5 0.827254329903
10 s6 0.827254329903
11 s7 0.827254329903
12 s8 0.827254329903
13 s9 0.827254329903
*RES
1 in bal3_13:1 372.007621483
2 in bal3_13:2 372.007621483
3 in bal3_13:3 372.007621483
4 bal3_13:1 s1 186.096428109
5 bal3_13:1 s2 186.096428109
6 bal3_13:1 s3 186.096428109
7 bal3_13:2 s4 186.096428109
8 bal3_13:2 s5 186.096428109
9 bal3_13:2 s6 186.096428109
10 bal3_13:3 s7 186.096428109
11 bal3_13:3 s8 186.096428109
12 bal3_13:3 s9 186.096428109
*END
