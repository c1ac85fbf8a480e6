*SPEF "IEEE 1481-1998"
*DESIGN "unbal_11_r4"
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
s6 O

*D_NET unbal_11_r4 17.1816909486
*CONN
*P in I
*P s1 O *L 0.536837517037
*P s2 O *L 0.602392717884
*P s3 O *L 0.780313304209
*P s4 O *L 1.07848703385
*P s5 O *L 0.619076576359
*P s6 O *L 1.49256606011
*CAP
1 in 1.56991546909
2 unbal_11_r4:1 3.03080142776
3 unbal_11_r4:2 1.40358284789
4 s1 0.117893322953
5 unbal_11_r4:3 2.46090292985
6 unbal_11_r4:4 3.61837395492
7 s2 0.500688467762
8 s3 1.10115577329
9 s4 1.83752549467
10 s5 1.31891873278
11 s6 0.221932527603
*RES
1 in unbal_11_r4:1 195.562107516
2 unbal_11_r4:1 unbal_11_r4:2 220.939200328
3 in s1 15.8781784149
4 unbal_11_r4:1 unbal_11_r4:3 536.926117092
5 unbal_11_r4:2 unbal_11_r4:4 231.443459196
6 unbal_11_r4:2 s2 236.27110078
7 unbal_11_r4:3 s3 148.306514677
8 unbal_11_r4:4 s4 393.9843851
9 unbal_11_r4:4 s5 282.789755809
10 unbal_11_r4:3 s6 29.8904482552
*END
