*SPEF "IEEE 1481-1998"
*DESIGN "pin_n1"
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
n1 O
s2 O

*D_NET pin_n1 8
*CONN
*P in I
*P n1 O *L 0.9
*P s2 O *L 0.5
*CAP
1 pin_n1:1 4
2 n1 1.5
3 s2 2.5
*RES
1 in pin_n1:1 200
2 pin_n1:1 n1 600
3 pin_n1:1 s2 90
*END
