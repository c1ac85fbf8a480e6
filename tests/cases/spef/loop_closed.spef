*SPEF "IEEE 1481-1998"
*DESIGN "loop_closed"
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

*D_NET loop_closed 3
*CONN
*P in I
*P s1 O *L 0.5
*CAP
1 loop_closed:1 1
2 loop_closed:2 1
*RES
1 in loop_closed:1 100
2 loop_closed:1 loop_closed:2 150
3 loop_closed:2 s1 200
4 in loop_closed:2 250
*END
