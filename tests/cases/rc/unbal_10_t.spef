*SPEF "IEEE 1481-1998"
*DESIGN "unbal_10_t"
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
s2 O
s3 O
s4 O
s5 O

*D_NET unbal_10_t 12.5584296946
*CONN
*P in I
*P s1 O *L 0.891399385273
*P s2 O *L 0.853551215801
*P s3 O *L 0.726317197083
*P s4 O *L 1.31790781514
*P s5 O *L 0.798293040701
*CAP
1 in 0.93985850667
2 unbal_10_t:1 2.37010096061
3 unbal_10_t:2 1.54921002038
4 unbal_10_t:3 2.14109645294
5 unbal_10_t:4 1.58115302843
6 s1 0.414280119025
7 s2 1.38565190644
8 s3 1.18857565406
9 s4 0.823341385401
10 s5 0.165161660683
*RES
1 in unbal_10_t:1 126.58258059
2 unbal_10_t:1 unbal_10_t:2 7.60074283853
3 unbal_10_t:2 unbal_10_t:3 53.8716819433
4 unbal_10_t:3 unbal_10_t:4 472.699961428
5 unbal_10_t:4 s1 93.1951004672
6 unbal_10_t:1 s2 186.623191546
7 unbal_10_t:2 s3 160.080450886
8 unbal_10_t:3 s4 185.216184914
9 unbal_10_t:4 s5 82.7519507886
*END
