*SPEF "IEEE 1481-1998"
*DESIGN "cap_only_node"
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

*D_NET cap_only_node 3
*CONN
*P in I
*P s1 O *L 0.5
*CAP
1 cap_only_node:1 1
2 cap_only_node:2 1
3 s1 1
*RES
1 in cap_only_node:1 100
2 cap_only_node:1 s1 200
*END
