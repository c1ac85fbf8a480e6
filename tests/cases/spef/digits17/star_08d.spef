// star_08d: written by tests/cases/spef/make_digits17.py (Python's random, seed 17), every value with 17
// significant digits, and node star_08d:1 with two *CAP lines that a reader sums.
*SPEF "IEEE 1481-1998"
*DESIGN "star_08d"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "hand"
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

*D_NET star_08d 9.1455418907622104
*CONN
*P in I
*P s1 O *L 1.9068296546583119
*P s2 O *L 0.98270459274813815
*P s3 O *L 1.9973599086479357
*CAP
1 star_08d:1 1.2829758645687397
2 star_08d:1 1.7100361656780185
3 star_08d:2 1.9407421614858151
4 star_08d:3 0.93443806664669826
5 star_08d:4 1.6491611566969291
6 s1 0.73379788015907133
7 s2 0.69524475150144738
8 s3 0.19914584402549063
*RES
1 in star_08d:1 24.848620182294823
2 star_08d:1 star_08d:2 89.150798817973552
3 star_08d:1 star_08d:3 154.3511353099492
4 star_08d:3 star_08d:4 65.429078152379958
5 star_08d:2 s1 110.28848070224608
6 star_08d:4 s2 77.13831629823494
7 star_08d:3 s3 172.33900564311634
*END
