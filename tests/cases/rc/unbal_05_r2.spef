*SPEF "IEEE 1481-1998"
*DESIGN "unbal_05_r2"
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

*D_NET unbal_05_r2 4.90378913242
*CONN
*P in I
*P s1 O *L 0.597223458302
*P s2 O *L 0.370859851493
*P s3 O *L 0.59396988114
*CAP
1 in 2.28748479237
2 s1 0.817285814063
3 unbal_05_r2:1 0.549057192616
4 s2 1.08555155953
5 s3 0.16440977384
*RES
1 in s1 183.853943393
2 in unbal_05_r2:1 65.5656025221
3 in s2 185.039177687
4 unbal_05_r2:1 s3 28.0246931507
*END
