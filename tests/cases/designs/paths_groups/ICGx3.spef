*SPEF "IEEE 1481-1998"
*DESIGN "paths_ICGx3"
*DATE "none"
*VENDOR "TopologyLoadAudit"
*PROGRAM "tla paths groups --write-wires (group ICGx3, seed 6)"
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
gclk O

*D_NET gclk 4.24379205512
*CONN
*I gate:GCLK O
*P gclk O *L 0
*CAP
1 gate:GCLK 0.453688028351
2 gclk:1 0.966636636079
3 gclk:2 1.66820799921
4 gclk 1.15525939148
*RES
1 gate:GCLK gclk:1 97.2753844205
2 gclk:1 gclk:2 257.005758892
3 gclk:2 gclk 578.826635167
*END
