*SPEF "IEEE 1481-1998"
*DESIGN "chain_03"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla trees"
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

*D_NET chain_03 3.90306299288
*CONN
*P in I
*P s1 O *L 1.0552499914
*CAP
1 in 1.10586734476
2 chain_03:1 1.95153149644
3 s1 0.845664151681
*RES
1 in chain_03:1 188.502132679
2 chain_03:1 s1 423.708250293
*END
