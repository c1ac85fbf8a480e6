*SPEF "IEEE 1481-1998"
*DESIGN "unbal_12_d"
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

*D_NET unbal_12_d 22.2350601351
*CONN
*P in I
*P s1 O *L 1.80720499824
*P s2 O *L 0.946086565578
*CAP
1 in 1.63090945971
2 unbal_12_d:1 2.48553183407
3 s1 0.360380894848
4 unbal_12_d:2 2.29453590984
5 unbal_12_d:3 2.63936829504
6 unbal_12_d:4 1.67186079654
7 unbal_12_d:5 1.03320881294
8 unbal_12_d:6 1.20200510157
9 unbal_12_d:7 2.13960881026
10 unbal_12_d:8 2.60795905133
11 unbal_12_d:9 2.81981231525
12 s2 1.34987885373
*RES
1 in unbal_12_d:1 349.683779899
2 unbal_12_d:1 s1 180.563830324
3 unbal_12_d:1 unbal_12_d:2 105.970461885
4 unbal_12_d:2 unbal_12_d:3 902.012461532
5 unbal_12_d:3 unbal_12_d:4 143.025484678
6 unbal_12_d:4 unbal_12_d:5 141.953836924
7 unbal_12_d:5 unbal_12_d:6 94.5775697265
8 unbal_12_d:6 unbal_12_d:7 472.639545858
9 unbal_12_d:7 unbal_12_d:8 256.006514206
10 unbal_12_d:8 unbal_12_d:9 736.489697228
11 unbal_12_d:9 s2 303.664331486
*END
