*SPEF "IEEE 1481-1998"
*DESIGN "shield_22_h2"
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

*D_NET shield_22_h2 59.8222586041
*CONN
*P in I
*P s1 O *L 1.13284156992
*P s2 O *L 1.67828193584
*CAP
1 in 0.111838472769
2 shield_22_h2:1 0.216654103787
3 shield_22_h2:2 0.272570829294
4 shield_22_h2:3 0.167755198276
5 shield_22_h2:4 1.84542
6 shield_22_h2:5 3.69084
7 shield_22_h2:6 3.69084
8 shield_22_h2:7 3.69084
9 shield_22_h2:8 3.69084
10 shield_22_h2:9 3.69084
11 shield_22_h2:10 3.69084
12 shield_22_h2:11 3.69084
13 shield_22_h2:12 3.69084
14 shield_22_h2:13 3.69084
15 shield_22_h2:14 3.69084
16 shield_22_h2:15 3.69084
17 shield_22_h2:16 3.69084
18 shield_22_h2:17 3.69084
19 shield_22_h2:18 3.69084
20 shield_22_h2:19 3.69084
21 s2 1.84542
*RES
1 in shield_22_h2:1 56.0351098224
2 shield_22_h2:1 shield_22_h2:2 52.5164127315
3 shield_22_h2:2 shield_22_h2:3 84.0514066934
4 shield_22_h2:3 s1 4.46272614145
5 shield_22_h2:3 shield_22_h2:4 1007261.00067
6 shield_22_h2:4 shield_22_h2:5 924.622
7 shield_22_h2:5 shield_22_h2:6 924.622
8 shield_22_h2:6 shield_22_h2:7 924.622
9 shield_22_h2:7 shield_22_h2:8 924.622
10 shield_22_h2:8 shield_22_h2:9 924.622
11 shield_22_h2:9 shield_22_h2:10 924.622
12 shield_22_h2:10 shield_22_h2:11 924.622
13 shield_22_h2:11 shield_22_h2:12 924.622
14 shield_22_h2:12 shield_22_h2:13 924.622
15 shield_22_h2:13 shield_22_h2:14 924.622
16 shield_22_h2:14 shield_22_h2:15 924.622
17 shield_22_h2:15 shield_22_h2:16 924.622
18 shield_22_h2:16 shield_22_h2:17 924.622
19 shield_22_h2:17 shield_22_h2:18 924.622
20 shield_22_h2:18 shield_22_h2:19 924.622
21 shield_22_h2:19 s2 924.622
*END
