*SPEF "IEEE 1481-1998"
*DESIGN "paths_DFFLQx4"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group DFFLQx4, seed 2)"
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

*D_NET q1 6.83338105818
*CONN
*I _1_:Q O
*I _0_:D I *L 0
*P q1 O *L 0
*CAP
1 _1_:Q 0.638769469362
2 q1:1 2.26184700681
3 _0_:D 0.696607212804
4 q1:2 2.08131384692
5 q1 1.15484352228
*RES
1 _1_:Q q1:1 320.04655
2 q1:1 _0_:D 149.359758647
3 q1:1 q1:2 437.194338471
4 q1:2 q1 247.61034137
*END

*D_NET q2 8.84051578287
*CONN
*I _0_:Q O
*P q2 O *L 0
*CAP
1 _0_:Q 4.42025789143
2 q2 4.42025789143
*RES
1 _0_:Q q2 947.748802608
*END
