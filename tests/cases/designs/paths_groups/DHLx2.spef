*SPEF "IEEE 1481-1998"
*DESIGN "paths_DHLx2"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group DHLx2, seed 4)"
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

*D_NET q1 4.30328846741
*CONN
*I _0_:Q O
*I open:D I *L 0
*P q1 O *L 0
*CAP
1 _0_:Q 0.457286055859
2 q1:1 1.7487771082
3 open:D 0.48242072972
4 q1:2 1.21193744813
5 q1 0.402867125506
*RES
1 _0_:Q q1:1 98.0468385634
2 q1:1 open:D 227.650693374
3 q1:1 q1:2 405.373421683
4 q1:2 q1 190.10994928
*END

*D_NET q2 7.40740245224
*CONN
*I open:Q O
*P q2 O *L 0
*CAP
1 open:Q 2.22111636178
2 q2:1 3.70370122612
3 q2 1.48258486434
*RES
1 open:Q q2:1 476.230216433
2 q2:1 q2 699.620583361
*END
