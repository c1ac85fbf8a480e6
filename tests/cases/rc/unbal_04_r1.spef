*SPEF "IEEE 1481-1998"
*DESIGN "unbal_04_r1"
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

*D_NET unbal_04_r1 5.82749857464
*CONN
*P in I
*P s1 O *L 1.66269610856
*CAP
1 in 1.33694627136
2 unbal_04_r1:1 1.91798112043
3 unbal_04_r1:2 1.57680301597
4 s1 0.995768166896
*RES
1 in unbal_04_r1:1 300.755060058
2 unbal_04_r1:1 unbal_04_r1:2 274.185950387
3 unbal_04_r1:2 s1 169.735026541
*END
