*SPEF "IEEE 1481-1998"
*DESIGN "unbal_06_n1"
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

*D_NET unbal_06_n1 14.836875
*CONN
*P in I
*P s1 O *L 1
*P s2 O *L 0.3
*CAP
1 in 1.8821775
2 unbal_06_n1:1 3.69084
3 unbal_06_n1:2 3.69084
4 unbal_06_n1:3 3.69084
5 s1 1.84542
6 s2 0.0367575
*RES
1 in unbal_06_n1:1 924.622
2 unbal_06_n1:1 unbal_06_n1:2 924.622
3 unbal_06_n1:2 unbal_06_n1:3 924.622
4 unbal_06_n1:3 s1 924.622
5 in s2 6.26555
*END
