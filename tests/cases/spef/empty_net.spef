*SPEF "IEEE 1481-1998"
*DESIGN "empty_net"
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

*D_NET good_net 2
*CONN
*P in I
*P s1 O *L 0.5
*CAP
1 s1 2
*RES
1 in s1 100
*END

*D_NET empty_net 0
*END
