*SPEF "IEEE 1481-1998"
*DESIGN "chain_12"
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

*D_NET chain_12 22.8195154892
*CONN
*P in I
*P s1 O *L 0.52369440091
*CAP
1 in 1.15158040335
2 chain_12:1 1.91233639074
3 chain_12:2 1.27590530558
4 chain_12:3 1.56665770834
5 chain_12:4 2.46300265552
6 chain_12:5 2.9356549144
7 chain_12:6 1.96249757833
8 chain_12:7 2.09055417058
9 chain_12:8 2.25344299487
10 chain_12:9 2.29967310398
11 chain_12:10 2.30332880694
12 s1 0.604881456552
*RES
1 in chain_12:1 246.910695074
2 chain_12:1 chain_12:2 381.166196625
3 chain_12:2 chain_12:3 110.453317763
4 chain_12:3 chain_12:4 225.454225111
5 chain_12:4 chain_12:5 317.525132943
6 chain_12:5 chain_12:6 205.277908131
7 chain_12:6 chain_12:7 98.606841815
8 chain_12:7 chain_12:8 354.252387652
9 chain_12:8 chain_12:9 80.9746433808
10 chain_12:9 chain_12:10 364.164599026
11 chain_12:10 s1 129.692812104
*END
