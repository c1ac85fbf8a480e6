*SPEF "IEEE 1481-1998"
*DESIGN "shield_13_h1"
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

*D_NET shield_13_h1 29.8830704415
*CONN
*P in I
*P s1 O *L 0.706756702893
*P s2 O *L 1.55982578204
*CAP
1 in 0.073949873571
2 shield_13_h1:1 0.17817522073
3 shield_13_h1:2 0.104225347159
4 shield_13_h1:3 1.84542
5 shield_13_h1:4 3.69084
6 shield_13_h1:5 3.69084
7 shield_13_h1:6 3.69084
8 shield_13_h1:7 3.69084
9 shield_13_h1:8 3.69084
10 shield_13_h1:9 3.69084
11 shield_13_h1:10 3.69084
12 s2 1.84542
*RES
1 in shield_13_h1:1 37.0515546602
2 shield_13_h1:1 shield_13_h1:2 52.2206592217
3 shield_13_h1:2 s1 3.16438190443
4 shield_13_h1:2 shield_13_h1:3 8429977.14988
5 shield_13_h1:3 shield_13_h1:4 924.622
6 shield_13_h1:4 shield_13_h1:5 924.622
7 shield_13_h1:5 shield_13_h1:6 924.622
8 shield_13_h1:6 shield_13_h1:7 924.622
9 shield_13_h1:7 shield_13_h1:8 924.622
10 shield_13_h1:8 shield_13_h1:9 924.622
11 shield_13_h1:9 shield_13_h1:10 924.622
12 shield_13_h1:10 s2 924.622
*END
