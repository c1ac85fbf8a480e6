*SPEF "IEEE 1481-1998"
*DESIGN "unbal_08_r3"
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

*D_NET unbal_08_r3 14.4050713244
*CONN
*P in I
*P s1 O *L 1.45134897533
*P s2 O *L 0.924741037842
*P s3 O *L 1.76906465706
*P s4 O *L 1.96129790065
*CAP
1 in 2.39213807422
2 unbal_08_r3:1 4.12536852644
3 unbal_08_r3:2 1.86131758485
4 unbal_08_r3:3 1.80480364672
5 s1 0.963496759643
6 s2 1.21584955089
7 s3 0.156627064445
8 s4 1.88547011715
*RES
1 in unbal_08_r3:1 273.67365543
2 in unbal_08_r3:2 250.992416503
3 unbal_08_r3:2 unbal_08_r3:3 132.48918693
4 unbal_08_r3:1 s1 129.76624179
5 unbal_08_r3:3 s2 260.690662019
6 unbal_08_r3:2 s3 33.582455239
7 unbal_08_r3:1 s4 404.264205793
*END
