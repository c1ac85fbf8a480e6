*SPEF "IEEE 1481-1998"
// taper_03: three RC stages of 1 ps each, every stage loaded a tenth as much as the one before, so that its
// sink s1 has r = m2/m1^2 = 0.689, under the 3/4 of the two-moment models
*DESIGN "taper_03"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "written as a test case"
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

*D_NET taper_03 11.1
*CONN
*P in I
*P s1 O *L 0.1
*CAP
1 taper_03:1 10
2 taper_03:2 1
*RES
1 in taper_03:1 100
2 taper_03:1 taper_03:2 1000
3 taper_03:2 s1 10000
*END
