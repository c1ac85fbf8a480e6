*SPEF "IEEE 1481-1998"
*DESIGN "conn_d"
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
in I *D BUFx2

*D_NET conn_d 4
*CONN
*P in I *D BUFx2
*I u1:A I *D INVx1 *L 0.5
*I u2:A I *L 0.7 *D INVx2 *C 1.5 2.5
*CAP
1 conn_d:1 2
2 u1:A 1
3 u2:A 1
*RES
1 in conn_d:1 100
2 conn_d:1 u1:A 200
3 conn_d:1 u2:A 300
*END
