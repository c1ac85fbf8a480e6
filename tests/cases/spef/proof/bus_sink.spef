*SPEF "IEEE 1481-1998"
*DESIGN "bus_sink"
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
s[1] O
s[2] O

*D_NET bus_sink 9
*CONN
*P in I
*P s[1] O *L 0.6
*P s[2] O *L 1.4
*CAP
1 bus_sink:1 3
2 bus_sink:2 2
3 s[1] 2
4 s[2] 2
*RES
1 in bus_sink:1 120
2 bus_sink:1 s[1] 400
3 bus_sink:1 bus_sink:2 250
4 bus_sink:2 s[2] 180
*END
