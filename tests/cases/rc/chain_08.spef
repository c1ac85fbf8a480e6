*SPEF "IEEE 1481-1998"
*DESIGN "chain_08"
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

*D_NET chain_08 10.1685314955
*CONN
*P in I
*P s1 O *L 0.374372068642
*CAP
1 in 0.330906315672
2 chain_08:1 1.73791197903
3 chain_08:2 3.08769527221
4 chain_08:3 1.86454954888
5 chain_08:4 0.432723266584
6 chain_08:5 0.371901776315
7 chain_08:6 1.23294089329
8 s1 1.10990244353
*RES
1 in chain_08:1 44.5673205849
2 chain_08:1 chain_08:2 316.515391719
3 chain_08:2 chain_08:3 360.357156408
4 chain_08:3 chain_08:4 24.7627334443
5 chain_08:4 chain_08:5 55.9834799108
6 chain_08:5 chain_08:6 27.6783272
7 chain_08:6 s1 523.754567912
*END
