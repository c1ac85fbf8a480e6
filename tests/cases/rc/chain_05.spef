*SPEF "IEEE 1481-1998"
*DESIGN "chain_05"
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

*D_NET chain_05 7.5036918984
*CONN
*P in I
*P s1 O *L 1.20113429575
*CAP
1 in 1.6678052935
2 chain_05:1 2.1883686374
3 chain_05:2 1.25868310236
4 chain_05:3 1.5634773118
5 s1 0.82535755333
*RES
1 in chain_05:1 357.594626541
2 chain_05:1 chain_05:2 117.104227082
3 chain_05:2 chain_05:3 99.4118829036
4 chain_05:3 s1 111.16129531
*END
