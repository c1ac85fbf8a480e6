*SPEF "IEEE 1481-1998"
*DESIGN "paths_DLLx1"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group DLLx1, seed 5)"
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
q1 O
q2 O

*D_NET q1 0.990742866632
*CONN
*I _0_:Q O
*I open:D I *L 0
*P q1 O *L 0
*CAP
1 _0_:Q 0.0645353296943
2 q1:1 0.360938101708
3 open:D 0.114337110281
4 q1:2 0.316498993341
5 q1 0.134433331608
*RES
1 _0_:Q q1:1 30.4537339441
2 q1:1 open:D 24.5150536516
3 q1:1 q1:2 85.9154086458
4 q1:2 q1 67.3559492895
*END

*D_NET q2 8.34304694057
*CONN
*I open:Q O
*P q2 O *L 0
*CAP
1 open:Q 1.75831545072
2 q2:1 3.09211102566
3 q2:2 2.41320801956
4 q2 1.07941244462
*RES
1 open:Q q2:1 880.97947821
2 q2:1 q2:2 629.408043119
3 q2:2 q2 231.437141687
*END
