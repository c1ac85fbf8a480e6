*SPEF "IEEE 1481-1998"
*DESIGN "paths_DFFHQNx2"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group DFFHQNx2, seed 1)"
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
qn1 O
qn2 O

*D_NET qn1 3.82717129531
*CONN
*I _1_:QN O
*I _0_:D I *L 0
*P qn1 O *L 0
*CAP
1 _1_:QN 0.293762871851
2 qn1:1 1.03408455836
3 qn1:2 0.99074579502
4 qn1:3 0.879501089291
5 _0_:D 0.402488233233
6 qn1 0.226588747552
*RES
1 _1_:QN qn1:1 138.624477234
2 qn1:1 qn1:2 257.398737138
3 qn1:2 qn1:3 225.098758697
4 qn1:3 _0_:D 86.2976211976
5 qn1:1 qn1 106.925516075
*END

*D_NET qn2 5.68055197728
*CONN
*I _0_:QN O
*P qn2 O *L 0
*CAP
1 _0_:QN 0.854325011036
2 qn2:1 1.74991743586
3 qn2:2 1.9859509776
4 qn2 1.09035855278
*RES
1 _0_:QN qn2:1 403.14951068
2 qn2:1 qn2:2 448.724116474
3 qn2:2 qn2 546.308973454
*END
