*SPEF "IEEE 1481-1998"
*DESIGN "net_a_again"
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
in I
s1 O

*D_NET net_a 3
*CONN
*P in I
*P s1 O *L 0.5
*CAP
1 net_a:1 1
2 s1 2
*RES
1 in net_a:1 100
2 net_a:1 s1 200
*END
