*SPEF "IEEE 1481-1998"
*DESIGN "conn_stray"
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
s2 O

*D_NET conn_stray 4
*CONN
*P in I
*P s1 O *L 0.5
s2 O *L 0.7
*CAP
1 conn_stray:1 2
*RES
1 in conn_stray:1 100
2 conn_stray:1 s1 200
3 conn_stray:1 s2 300
*END
