*SPEF "IEEE 1481-1998"
*DESIGN "name_map_ports"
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

*NAME_MAP
*1 name_map_ports
*2 in
*3 s1
*4 s2

*PORTS
*2 I
*3 O
*4 O

*D_NET *1 6.5
*CONN
*P *2 I
*P *3 O *L 0.8
*P *4 O *L 1.2
*CAP
1 *1:1 2.5
2 *3 2
3 *4 2
*RES
1 *2 *1:1 150
2 *1:1 *3 300
3 *1:1 *4 450
*END
