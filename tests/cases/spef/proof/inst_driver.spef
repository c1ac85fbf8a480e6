*SPEF "IEEE 1481-1998"
*DESIGN "inst_driver"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "hand written"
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
s1 O
s2 O

*D_NET inst_driver 7
*CONN
*I u0:Y O *D BUFx2
*P s1 O *L 0.7
*P s2 O *L 1.1
*CAP
1 u0:Y 1
2 inst_driver:1 3
3 s1 1.5
4 s2 1.5
*RES
1 u0:Y inst_driver:1 80
2 inst_driver:1 s1 350
3 inst_driver:1 s2 220
*END
