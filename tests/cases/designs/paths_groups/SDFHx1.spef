*SPEF "IEEE 1481-1998"
*DESIGN "paths_SDFHx1"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group SDFHx1, seed 3)"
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

*D_NET qn1 0.765187728873
*CONN
*I first:QN O
*P qn1 O *L 0
*I second:D I *L 0
*CAP
1 first:QN 0.0413588519
2 qn1:1 0.185649132383
3 qn1:2 0.10707107523
4 qn1:3 0.112724517583
5 qn1 0.0842341977324
6 qn1:4 0.149929739574
7 second:D 0.084220214471
*RES
1 first:QN qn1:1 20.7222769676
2 qn1:1 qn1:2 39.3717935216
3 qn1:2 qn1:3 13.4443664396
4 qn1:3 qn1 39.749480771
5 qn1:1 qn1:4 32.9228427783
6 qn1:4 second:D 39.7428821757
*END

*D_NET qn2 1.74913166869
*CONN
*I second:QN O
*P qn2 O *L 0
*CAP
1 second:QN 0.384226263557
2 qn2:1 0.874565834344
3 qn2 0.490339570787
*RES
1 second:QN qn2:1 192.511220352
2 qn2:1 qn2 245.677815684
*END
