*SPEF "IEEE 1481-1998"
*DESIGN "bal2_07"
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

*D_NET bal2_07 13.7443278406
*CONN
*P in I
*P s1 O *L 0.644412674992
*P s2 O *L 0.644412674992
*P s3 O *L 0.644412674992
*P s4 O *L 0.644412674992
*CAP
1 in 2.1544389248
2 bal2_07:1 3.43608196015
3 bal2_07:2 3.43608196015
4 s1 1.17943124887
5 s2 1.17943124887
6 s3 1.17943124887
7 s4 1.17943124887
*RES
1 in bal2_07:1 183.61891866
2 in bal2_07:2 183.61891866
3 bal2_07:1 s1 590.937607806
4 bal2_07:1 s2 590.937607806
5 bal2_07:2 s3 590.937607806
6 bal2_07:2 s4 590.937607806
*END
