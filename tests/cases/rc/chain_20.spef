*SPEF "IEEE 1481-1998"
*DESIGN "chain_20"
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

*D_NET chain_20 30.6649096868
*CONN
*P in I
*P s1 O *L 1.62670713691
*CAP
1 in 1.65871327998
2 chain_20:1 1.82123665917
3 chain_20:2 0.465540425057
4 chain_20:3 1.85085579305
5 chain_20:4 1.71699132511
6 chain_20:5 1.2029220068
7 chain_20:6 1.58358875526
8 chain_20:7 0.62955207538
9 chain_20:8 0.298373714736
10 chain_20:9 1.43568501592
11 chain_20:10 2.29289577078
12 chain_20:11 1.99237917519
13 chain_20:12 2.18635391765
14 chain_20:13 1.47200360691
15 chain_20:14 0.61443570378
16 chain_20:15 1.93941501842
17 chain_20:16 2.91264708034
18 chain_20:17 1.61423909122
19 chain_20:18 1.60291487072
20 s1 1.37416640135
*RES
1 in chain_20:1 223.399805341
2 chain_20:1 chain_20:2 27.7031451673
3 chain_20:2 chain_20:3 68.1657234706
4 chain_20:3 chain_20:4 208.466935783
5 chain_20:4 chain_20:5 84.751544315
6 chain_20:5 chain_20:6 221.650809171
7 chain_20:6 chain_20:7 275.479319185
8 chain_20:7 chain_20:8 17.9364184063
9 chain_20:8 chain_20:9 103.17501796
10 chain_20:9 chain_20:10 207.452910251
11 chain_20:10 chain_20:11 507.686289323
12 chain_20:11 chain_20:12 196.512922769
13 chain_20:12 chain_20:13 216.450008724
14 chain_20:13 chain_20:14 95.4058649324
15 chain_20:14 chain_20:15 92.7403371472
16 chain_20:15 chain_20:16 343.544121578
17 chain_20:16 chain_20:17 236.165701305
18 chain_20:17 chain_20:18 107.944672465
19 chain_20:18 s1 688.506944951
*END
