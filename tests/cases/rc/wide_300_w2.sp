* wide_300_w2: RC tree, written by tla trees --seed 1 from the same in-memory tree as its .spef
* driver in; sinks s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64 s65 s66 s67 s68 s69 s70 s71 s72 s73 s74 s75 s76 s77 s78 s79 s80 s81 s82 s83 s84 s85 s86 s87 s88 s89 s90 s91 s92 s93 s94 s95 s96 s97 s98 s99 s100 s101 s102 s103 s104 s105 s106 s107 s108 s109 s110 s111 s112 s113 s114 s115 s116 s117 s118 s119 s120 s121 s122 s123 s124 s125 s126 s127 s128 s129 s130 s131 s132 s133 s134 s135 s136 s137 s138 s139 s140 s141 s142 s143 s144 s145 s146 s147 s148 s149 s150 s151 s152 s153 s154 s155 s156 s157 s158 s159 s160 s161 s162 s163 s164 s165 s166 s167 s168 s169 s170 s171 s172 s173 s174 s175 s176 s177 s178 s179 s180 s181 s182
R1 in n1 2746.46615383
R2 n1 n2 15755.4303175
R3 n2 n3 9.40014167117
R4 n1 n4 340.709653625
R5 in n5 2.03750361086
R6 in n6 383.45659892
R7 n3 n7 264.485099068
R8 n7 n8 1.25679707717
R9 n6 n9 494.279902912
R10 in n10 101.893427203
R11 n5 n11 3169.02727611
R12 n9 n12 3337.71705766
R13 n7 n13 64.2688465873
R14 n3 n14 52.6772157961
R15 n13 n15 142.20033466
R16 n8 n16 4.71782539136
R17 n15 s1 333.793737186
R18 n5 n17 592.700666539
R19 n16 n18 16306.353675
R20 n8 n19 2.55396566135
R21 n7 n20 1466.44303381
R22 n2 n21 1975.84602796
R23 n16 n22 13187.4727282
R24 in n23 23.8318404308
R25 n20 n24 182.743699838
R26 n3 s2 2.89745207725
R27 n12 n25 5190.45366863
R28 n20 n26 751.172402427
R29 in n27 3.78081346963
R30 n22 n28 14.1581012306
R31 n5 n29 4044.33339328
R32 n1 n30 255.220034228
R33 n19 n31 871.994699012
R34 in s3 33.6257098772
R35 n28 n32 1.31701540053
R36 in s4 273.407420329
R37 n26 n33 2.5462293132
R38 n16 n34 6.70285894774
R39 in n35 21.7688078071
R40 in n36 1760.08761284
R41 n16 s5 21.0198232873
R42 n12 s6 26.8468820751
R43 n16 n37 560.813363266
R44 n35 n38 337.595020308
R45 in n39 15.1433568409
R46 in n40 1020.18736174
R47 n4 n41 6276.22092572
R48 in n42 6.4050342888
R49 n28 s7 637.97924394
R50 n1 n43 13455.1913589
R51 n18 n44 2453.35049048
R52 n30 n45 568.476148183
R53 in n46 6021.0006584
R54 n4 n47 540.332780673
R55 n16 n48 11.7555871918
R56 n28 n49 1.7910821356
R57 n19 s8 2750.56215749
R58 n45 n50 1046.62959563
R59 n43 s9 4.2768071348
R60 n30 n51 6022.76450131
R61 in n52 565.021177137
R62 n28 s10 373.452942556
R63 n18 n53 1.09411499252
R64 in n54 8.48533577123
R65 n40 n55 1603.01974864
R66 n31 n56 66.9897342467
R67 n23 s11 2.12368157275
R68 in s12 10510.7816023
R69 in s13 1764.52070258
R70 n9 n57 166.866927202
R71 n49 n58 168.408958793
R72 n19 n59 3154.47041158
R73 n14 n60 2723.3019965
R74 n58 s14 34.2596250477
R75 n14 s15 59.6871711083
R76 in n61 11290.6247913
R77 n21 s16 40.1837277578
R78 n9 s17 1403.20356034
R79 n51 n62 1236.92548538
R80 n31 n63 12042.0720875
R81 n53 n64 1.31222552254
R82 n28 n65 3027.12277565
R83 n34 s18 812.146735438
R84 n39 n66 110.029590817
R85 in s19 109.862164508
R86 in n67 8.11717874029
R87 n58 n68 3476.81166288
R88 in n69 47.8630572983
R89 n11 s20 1021.3421255
R90 n2 n70 14664.3371321
R91 n52 s21 625.02355212
R92 n10 s22 2.95901154926
R93 in n71 2299.31946046
R94 n46 n72 1.05334858762
R95 n25 n73 810.761782707
R96 n70 n74 144.989156745
R97 in s23 16.9369530461
R98 n50 n75 3.82830494033
R99 n57 n76 28.7833843209
R100 n27 n77 1240.3526622
R101 n42 s24 406.828157621
R102 n43 n78 81.7967726061
R103 n69 s25 189.474269073
R104 n75 s26 24.7937475538
R105 n71 s27 16679.5996802
R106 in n79 1.04348585689
R107 n2 s28 58.5712490789
R108 n32 s29 2.48467868086
R109 in s30 5.99156516966
R110 n12 s31 14708.5395988
R111 n40 s32 11534.6784418
R112 n22 s33 1.40684339671
R113 in s34 7344.56383425
R114 n18 n80 5811.66811716
R115 n20 s35 1669.63304395
R116 in s36 198.864488582
R117 n40 n81 6.5489666109
R118 n66 n82 59.7302391871
R119 n71 n83 11455.6677567
R120 n68 s37 58.0791166078
R121 n15 s38 1.5732701315
R122 n64 n84 128.935319419
R123 in s39 6693.19692436
R124 n74 n85 41.105734425
R125 in s40 13399.1502986
R126 in n86 887.701023734
R127 in s41 3940.66441241
R128 n48 s42 84.4161494977
R129 n50 s43 1226.35117614
R130 n86 n87 125.898028731
R131 n68 s44 11625.4716335
R132 n40 s45 1.12255433403
R133 n74 s46 158.326614371
R134 n59 n88 231.139410612
R135 n88 s47 3172.73411922
R136 n61 s48 596.462801841
R137 n27 s49 2.29183823913
R138 n29 s50 8.44034249793
R139 in s51 3968.46043023
R140 n20 s52 3400.08947753
R141 n3 s53 199.514200797
R142 n84 s54 6060.08238682
R143 n51 s55 3.96183686966
R144 in n89 9.76143393465
R145 n77 n90 4.44613961355
R146 n45 n91 12857.731678
R147 n78 s56 10.3634143949
R148 n38 n92 1.32466801846
R149 n49 s57 350.052297915
R150 n7 s58 11280.3997532
R151 in s59 2.92895188108
R152 in n93 2.13100813794
R153 n2 s60 52.5996855099
R154 n90 s61 17.139885465
R155 n65 s62 2.75606535206
R156 in s63 27.7572014698
R157 n76 s64 566.633964833
R158 n62 s65 980.138599508
R159 n24 s66 197.782421549
R160 in n94 4786.0371936
R161 n41 s67 14639.793253
R162 n58 s68 3.86027984173
R163 n44 s69 1.48941715228
R164 in n95 2.18469414451
R165 n30 s70 933.821740715
R166 n56 s71 39.6551110058
R167 in s72 9.28393412006
R168 in s73 2.57160109525
R169 n21 n96 96.6301093044
R170 n87 s74 30.8228345406
R171 in s75 13363.8069456
R172 n17 s76 419.11896625
R173 n82 s77 26.7712270487
R174 n54 s78 10.7676980093
R175 n54 s79 3616.42620402
R176 in s80 6.66690999307
R177 in s81 76.7501985034
R178 in s82 57.0364913888
R179 n9 s83 24.8144265433
R180 n70 s84 1393.87551932
R181 in s85 24.0929106227
R182 n9 n97 1929.6052189
R183 n37 n98 1.52666726574
R184 in s86 1.9646373121
R185 in n99 8715.2892522
R186 in s87 33.0144227428
R187 n92 n100 945.153537296
R188 n79 n101 14.8605279969
R189 n20 s88 2.64539334908
R190 n70 s89 1.24868460438
R191 n101 s90 1.90240513714
R192 n79 n102 2497.79591089
R193 n101 n103 1.56491545523
R194 n95 s91 57.2814187007
R195 n96 s92 630.84505134
R196 n97 n104 832.123019075
R197 n7 s93 19.551317357
R198 n13 s94 72.8195982947
R199 n2 n105 319.216353409
R200 n77 s95 2.31442782842
R201 n43 s96 2126.10408676
R202 n81 s97 10799.0995921
R203 n72 n106 6.29788953283
R204 n100 s98 17542.2809537
R205 in s99 970.305316508
R206 n102 s100 7042.29577622
R207 n49 s101 55.9606500123
R208 n82 s102 18.0757407815
R209 n3 s103 13048.2923904
R210 n36 s104 7247.23777545
R211 in n107 21.946946427
R212 n97 s105 325.766798588
R213 in s106 253.295616674
R214 n50 n108 5.77800230234
R215 n58 s107 2.14454915082
R216 n33 s108 5944.68670176
R217 n70 s109 16877.867008
R218 n56 s110 1.52864257791
R219 in n109 60.9558084092
R220 in s111 63.4972792917
R221 n50 s112 3736.09469363
R222 n94 n110 25.3413549954
R223 in s113 1159.66171871
R224 n11 s114 2341.41745274
R225 in n111 3.84239322112
R226 n106 s115 4424.38162678
R227 n80 s116 390.87648667
R228 n20 s117 8.93206478186
R229 n73 s118 3.33565326658
R230 n86 s119 1.01213034
R231 n83 s120 180.210151227
R232 n47 s121 18.2335684504
R233 in n112 124.435702379
R234 n34 s122 1718.42466758
R235 n87 n113 17336.3998343
R236 n25 s123 3.80032591348
R237 n92 s124 2218.43233797
R238 n4 n114 19157.9757855
R239 in s125 6.15201105384
R240 n83 s126 6939.00807137
R241 n98 s127 2.39432959109
R242 n99 s128 3.09684391381
R243 in s129 5.4575274559
R244 in s130 1.0629251165
R245 n107 s131 10.2951968568
R246 n67 s132 1.32167032348
R247 n89 s133 3.67479148987
R248 n109 s134 23.0930249183
R249 n15 s135 17981.0498674
R250 in s136 2561.00004162
R251 n47 s137 3.09781542278
R252 in s138 1161.51391859
R253 n112 s139 1715.53076279
R254 n81 s140 61.4879605037
R255 n47 s141 3703.86345217
R256 n51 s142 4.35370376228
R257 n56 s143 2.25326743478
R258 n111 s144 472.173638741
R259 in s145 18204.1218791
R260 n93 s146 62.4428854301
R261 in s147 3.75689807034
R262 n16 s148 19946.7364744
R263 in s149 1.12231486952
R264 in n115 857.019049516
R265 n110 s150 361.848593998
R266 n102 s151 224.387313979
R267 n92 s152 12387.3582131
R268 in s153 62.3429454104
R269 n85 s154 6.46761616845
R270 n55 s155 332.858210669
R271 n96 n116 19911.0277829
R272 n48 s156 4455.68849631
R273 n116 s157 1.89573433082
R274 n114 n117 3.00359337066
R275 n96 s158 7.80012023252
R276 n103 s159 6.2549754955
R277 n63 s160 2257.12584535
R278 in s161 4175.25606543
R279 n108 s162 9947.8125841
R280 n104 s163 7575.98273042
R281 in s164 5.62246287263
R282 in s165 7847.17188533
R283 n13 s166 5.60983838572
R284 n60 s167 1318.88051079
R285 in s168 12397.9408744
R286 n51 s169 11635.8939669
R287 n117 s170 9.49926116444
R288 in s171 562.910801986
R289 n91 s172 320.775031033
R290 n23 s173 2452.54382727
R291 in s174 496.078552856
R292 in s175 3639.68141405
R293 n115 s176 586.46131137
R294 n113 s177 199.685814136
R295 n112 s178 32.2578658626
R296 n105 s179 4122.52589462
R297 in s180 5781.84831319
R298 n92 s181 116.177132249
R299 n100 s182 1880.59716459
C1 n1 0 1.07044445079f
C2 n2 0 66.5255091452f
C3 n3 0 4.87916541622f
C4 n4 0 1.28274862693f
C5 n5 0 94.7146744738f
C6 n6 0 24.382681834f
C7 n7 0 0.827321388514f
C8 n8 0 31.3038916389f
C9 n9 0 0.436467343639f
C10 n10 0 0.486952207985f
C11 n11 0 1.45019069622f
C12 n12 0 0.062339388393f
C13 n13 0 4.13865590657f
C14 n14 0 0.148362937944f
C15 n15 0 23.5876287447f
C16 n16 0 0.134701827293f
C17 s1 0 0.202402307041f
C18 n17 0 0.781305606358f
C19 n18 0 34.9475776028f
C20 n19 0 45.3213445356f
C21 n20 0 1.43699389894f
C22 n21 0 0.701163035329f
C23 n22 0 2.67315347012f
C24 n23 0 72.5365951345f
C25 n24 0 5.44963101369f
C26 s2 0 0.142843781001f
C27 n25 0 3.82900755698f
C28 n26 0 0.037095866313f
C29 n27 0 0.26076817106f
C30 n28 0 60.6576614097f
C31 n29 0 10.4346777773f
C32 n30 0 0.294993854085f
C33 n31 0 1.1243824255f
C34 s3 0 13.1792166701f
C35 n32 0 1.29083367704f
C36 s4 0 0.394033229988f
C37 n33 0 4.75404841756f
C38 n34 0 0.199838276978f
C39 n35 0 2.50073452534f
C40 n36 0 0.0239934368452f
C41 s5 0 0.101283593707f
C42 s6 0 4.93595517565f
C43 n37 0 0.0150430683926f
C44 n38 0 0.637750026883f
C45 n39 0 0.474210240873f
C46 n40 0 0.682023055107f
C47 n41 0 0.455519218219f
C48 n42 0 0.0320182095351f
C49 s7 0 0.0721112318418f
C50 n43 0 0.0573670733597f
C51 n44 0 0.147829548466f
C52 n45 0 0.0158457780384f
C53 n46 0 0.0673387748267f
C54 n47 0 10.0657199805f
C55 n48 0 18.2684780769f
C56 n49 0 17.1249487333f
C57 s8 0 0.0955115756716f
C58 n50 0 0.0481825645417f
C59 s9 0 0.061985396786f
C60 n51 0 76.9269956409f
C61 n52 0 6.34278292865f
C62 s10 0 0.543588424765f
C63 n53 0 0.0146236888308f
C64 n54 0 1.26901725112f
C65 n55 0 0.0828670306836f
C66 n56 0 1.91597700181f
C67 s11 0 0.239958192698f
C68 s12 0 0.0652472325364f
C69 s13 0 0.118573846405f
C70 n57 0 66.0280726403f
C71 n58 0 84.7152794859f
C72 n59 0 63.0347817533f
C73 n60 0 7.61307637442f
C74 s14 0 0.0347749294801f
C75 s15 0 0.230820969025f
C76 n61 0 15.3492172938f
C77 s16 0 0.0160865841579f
C78 s17 0 0.0159286080919f
C79 n62 0 4.8459831901f
C80 n63 0 0.216623096181f
C81 n64 0 0.0730075000798f
C82 n65 0 0.681776171421f
C83 s18 0 1.72017988388f
C84 n66 0 0.024363570103f
C85 s19 0 2.38472106929f
C86 n67 0 1.01711923633f
C87 n68 0 2.18617842645f
C88 n69 0 0.0329613954839f
C89 s20 0 1.22887577359f
C90 n70 0 0.0162069274101f
C91 s21 0 0.0290169602193f
C92 s22 0 0.0790773146565f
C93 n71 0 0.0105250756462f
C94 n72 0 0.136229159768f
C95 n73 0 0.508232715453f
C96 n74 0 1.27533827054f
C97 s23 0 1.06887831618f
C98 n75 0 7.24464335056f
C99 n76 0 2.68604953926f
C100 n77 0 91.1380971352f
C101 s24 0 0.684124129096f
C102 n78 0 7.26343026334f
C103 s25 0 0.307746261735f
C104 s26 0 3.63777244447f
C105 s27 0 69.0310700559f
C106 n79 0 40.203211113f
C107 s28 0 0.0192646551908f
C108 s29 0 38.1499052371f
C109 s30 0 18.3795080381f
C110 s31 0 0.0172740026986f
C111 s32 0 1.20229222354f
C112 s33 0 5.76503358613f
C113 s34 0 12.7704435612f
C114 n80 0 0.0321373309226f
C115 s35 0 46.6373243292f
C116 s36 0 1.51846106785f
C117 n81 0 0.0113156477599f
C118 n82 0 0.18186251549f
C119 n83 0 0.115966805533f
C120 s37 0 0.749939494367f
C121 s38 0 0.434816845463f
C122 n84 0 0.0145691880269f
C123 s39 0 0.029676607406f
C124 n85 0 0.0135098209447f
C125 s40 0 7.18050766382f
C126 n86 0 0.0154325511312f
C127 s41 0 0.168148239294f
C128 s42 0 0.756958529367f
C129 s43 0 0.011204024072f
C130 n87 0 0.0150382845851f
C131 s44 0 38.8122918326f
C132 s45 0 28.8743278359f
C133 s46 0 0.121505713992f
C134 n88 0 0.440974171731f
C135 s47 0 0.609845510742f
C136 s48 0 0.20810735525f
C137 s49 0 5.47370119791f
C138 s50 0 16.7157576466f
C139 s51 0 0.0486914111489f
C140 s52 0 0.324213794123f
C141 s53 0 65.0625389151f
C142 s54 0 1.8222467507f
C143 s55 0 0.0600547505837f
C144 n89 0 0.912118581285f
C145 n90 0 0.480030866838f
C146 n91 0 0.0206514585407f
C147 s56 0 5.10970830797f
C148 n92 0 21.1587588623f
C149 s57 0 0.869428049814f
C150 s58 0 0.0771653481959f
C151 s59 0 9.22154996151f
C152 n93 0 0.0282882344695f
C153 s60 0 0.0853330779342f
C154 s61 0 0.0244453663103f
C155 s62 0 0.492419388408f
C156 s63 0 43.3332431355f
C157 s64 0 3.36122383722f
C158 s65 0 1.17562552762f
C159 s66 0 0.38104209421f
C160 n94 0 0.268311816688f
C161 s67 0 26.9679348317f
C162 s68 0 16.9459310164f
C163 s69 0 9.34269022017f
C164 n95 0 9.98528672161f
C165 s70 0 0.0183741702357f
C166 s71 0 7.73624023376f
C167 s72 0 0.0851483357478f
C168 s73 0 0.559977285038f
C169 n96 0 0.0162908965618f
C170 s74 0 0.0120690208586f
C171 s75 0 0.010451138047f
C172 s76 0 32.1546929819f
C173 s77 0 1.01082800843f
C174 s78 0 7.51258088351f
C175 s79 0 7.89908369404f
C176 s80 0 1.66725505697f
C177 s81 0 0.453878996077f
C178 s82 0 3.07938150131f
C179 s83 0 0.0155126593984f
C180 s84 0 33.906097854f
C181 s85 0 4.39960471222f
C182 n97 0 0.0565076894629f
C183 n98 0 13.1792488616f
C184 s86 0 4.4833484816f
C185 n99 0 0.71920247155f
C186 s87 0 21.9659469169f
C187 n100 0 7.21314975805f
C188 n101 0 47.3098589956f
C189 s88 0 3.88287313365f
C190 s89 0 5.33446002544f
C191 s90 0 30.1323984926f
C192 n102 0 0.0843732990866f
C193 n103 0 0.0527970019341f
C194 s91 0 60.6526192802f
C195 s92 0 30.3022867657f
C196 n104 0 0.132119279081f
C197 s93 0 0.0386378045872f
C198 s94 0 0.316773563745f
C199 n105 0 0.0135661130463f
C200 s95 0 0.0627301147091f
C201 s96 0 2.18677437517f
C202 s97 0 5.23518461706f
C203 n106 0 7.22536492973f
C204 s98 0 31.2559171701f
C205 s99 0 2.39413851225f
C206 s100 0 5.54366379708f
C207 s101 0 4.18878150294f
C208 s102 0 20.8191765853f
C209 s103 0 11.1108125872f
C210 s104 0 1.38778242213f
C211 n107 0 0.0407906099731f
C212 s105 0 2.8690354127f
C213 s106 0 0.114919420711f
C214 n108 0 0.98463100381f
C215 s107 0 0.0689625583082f
C216 s108 0 0.0158708083372f
C217 s109 0 12.7280469583f
C218 s110 0 0.0567585699568f
C219 n109 0 0.0413139661828f
C220 s111 0 0.0194981324917f
C221 s112 0 0.0781404222566f
C222 n110 0 0.053155377233f
C223 s113 0 0.353957363309f
C224 s114 0 0.153893021795f
C225 n111 0 3.7708287538f
C226 s115 0 0.133124008447f
C227 s116 0 4.15625296677f
C228 s117 0 0.0999488182254f
C229 s118 0 74.5417662155f
C230 s119 0 3.18973759121f
C231 s120 0 3.82373148875f
C232 s121 0 0.0475077406513f
C233 n112 0 0.0242679657372f
C234 s122 0 0.654020430304f
C235 n113 0 0.234890958772f
C236 s123 0 0.457171450199f
C237 s124 0 16.6066486353f
C238 n114 0 6.23575034799f
C239 s125 0 0.0106470961922f
C240 s126 0 0.0571207856006f
C241 s127 0 1.16822850717f
C242 s128 0 39.0855066322f
C243 s129 0 1.58618047348f
C244 s130 0 0.0251152996039f
C245 s131 0 74.187088856f
C246 s132 0 69.3197891585f
C247 s133 0 0.162060527002f
C248 s134 0 1.72756864391f
C249 s135 0 0.0265346201861f
C250 s136 0 47.5380419418f
C251 s137 0 22.9373678828f
C252 s138 0 21.0821176486f
C253 s139 0 8.74573122866f
C254 s140 0 2.11912788645f
C255 s141 0 30.5737105204f
C256 s142 0 4.49456124785f
C257 s143 0 86.9416889985f
C258 s144 0 0.682532940909f
C259 s145 0 0.768354835135f
C260 s146 0 14.6480503914f
C261 s147 0 0.096136239114f
C262 s148 0 9.01560721389f
C263 s149 0 0.0109679845237f
C264 n115 0 4.75623999786f
C265 s150 0 0.180107084572f
C266 s151 0 4.05215454196f
C267 s152 0 2.2157656232f
C268 s153 0 2.48695833996f
C269 s154 0 6.84801357991f
C270 s155 0 0.0418902756104f
C271 n116 0 0.864536287043f
C272 s156 0 9.03747855623f
C273 s157 0 0.231595047283f
C274 n117 0 0.160385180589f
C275 s158 0 0.0132242317983f
C276 s159 0 0.397171550782f
C277 s160 0 0.010143522694f
C278 s161 0 0.982992570086f
C279 s162 0 0.0455113760792f
C280 s163 0 43.2736052647f
C281 s164 0 13.4525700161f
C282 s165 0 45.1709156456f
C283 s166 0 0.155305248067f
C284 s167 0 0.0413359350537f
C285 s168 0 0.772448625269f
C286 s169 0 3.5157743982f
C287 s170 0 0.180330398076f
C288 s171 0 15.6197744794f
C289 s172 0 0.0142287002787f
C290 s173 0 1.33282249542f
C291 s174 0 3.02992905086f
C292 s175 0 1.72217668468f
C293 s176 0 0.11410961365f
C294 s177 0 27.5982494173f
C295 s178 0 30.7015734854f
C296 s179 0 0.0710670936821f
C297 s180 0 0.243946053186f
C298 s181 0 10.727338905f
C299 s182 0 68.5267837843f
Cl_s1 s1 0 2.65232570983f
Cl_s2 s2 0 0.112301305998f
Cl_s3 s3 0 0.0386517635796f
Cl_s4 s4 0 0.0892729424594f
Cl_s5 s5 0 0.28988260741f
Cl_s6 s6 0 8.40711979913f
Cl_s7 s7 0 0.0150174927089f
Cl_s8 s8 0 0.688594986359f
Cl_s9 s9 0 12.618276739f
Cl_s10 s10 0 0.0354119472452f
Cl_s11 s11 0 19.4873579809f
Cl_s12 s12 0 0.0589755994287f
Cl_s13 s13 0 4.51625377759f
Cl_s14 s14 0 90.0037451497f
Cl_s15 s15 0 6.04329774934f
Cl_s16 s16 0 27.0060168315f
Cl_s17 s17 0 1.5720868435f
Cl_s18 s18 0 3.20023909848f
Cl_s19 s19 0 90.9765956609f
Cl_s20 s20 0 1.62068821998f
Cl_s21 s21 0 0.358235410626f
Cl_s22 s22 0 19.0990968524f
Cl_s23 s23 0 0.171543834925f
Cl_s24 s24 0 0.847359770206f
Cl_s25 s25 0 0.117311371566f
Cl_s26 s26 0 27.4553669395f
Cl_s27 s27 0 0.135936847259f
Cl_s28 s28 0 0.501137209313f
Cl_s29 s29 0 9.23940888985f
Cl_s30 s30 0 10.1819094856f
Cl_s31 s31 0 72.9591128316f
Cl_s32 s32 0 31.6823324584f
Cl_s33 s33 0 0.045050794535f
Cl_s34 s34 0 0.0210882762406f
Cl_s35 s35 0 1.52223080673f
Cl_s36 s36 0 0.0375336095463f
Cl_s37 s37 0 4.62380490924f
Cl_s38 s38 0 2.12906628863f
Cl_s39 s39 0 66.0977390816f
Cl_s40 s40 0 2.98665911614f
Cl_s41 s41 0 9.63118249526f
Cl_s42 s42 0 16.3316879896f
Cl_s43 s43 0 0.0195476273332f
Cl_s44 s44 0 75.7690527342f
Cl_s45 s45 0 18.8765802489f
Cl_s46 s46 0 0.255943698005f
Cl_s47 s47 0 4.19597258037f
Cl_s48 s48 0 65.5840360169f
Cl_s49 s49 0 15.8176379823f
Cl_s50 s50 0 0.0448416687849f
Cl_s51 s51 0 0.106011646465f
Cl_s52 s52 0 0.0272879032878f
Cl_s53 s53 0 0.479471693255f
Cl_s54 s54 0 0.011576676086f
Cl_s55 s55 0 7.45765805728f
Cl_s56 s56 0 91.7930207685f
Cl_s57 s57 0 72.9595349628f
Cl_s58 s58 0 0.414578169682f
Cl_s59 s59 0 0.0148145568868f
Cl_s60 s60 0 3.25464769271f
Cl_s61 s61 0 0.0189581502008f
Cl_s62 s62 0 1.3144014649f
Cl_s63 s63 0 1.62563346132f
Cl_s64 s64 0 1.37976825442f
Cl_s65 s65 0 7.19154859133f
Cl_s66 s66 0 56.7400622411f
Cl_s67 s67 0 1.02460386881f
Cl_s68 s68 0 1.79576328915f
Cl_s69 s69 0 57.348493001f
Cl_s70 s70 0 16.6834159684f
Cl_s71 s71 0 5.07330571292f
Cl_s72 s72 0 0.176217585667f
Cl_s73 s73 0 0.0145653551917f
Cl_s74 s74 0 0.047193721478f
Cl_s75 s75 0 0.654320948199f
Cl_s76 s76 0 0.0194988718268f
Cl_s77 s77 0 7.53229460728f
Cl_s78 s78 0 2.34582934831f
Cl_s79 s79 0 15.3272936665f
Cl_s80 s80 0 0.822257169866f
Cl_s81 s81 0 4.11388203731f
Cl_s82 s82 0 4.1167357029f
Cl_s83 s83 0 0.0164394832132f
Cl_s84 s84 0 0.289147410909f
Cl_s85 s85 0 0.346089211353f
Cl_s86 s86 0 0.483673892f
Cl_s87 s87 0 0.385949885276f
Cl_s88 s88 0 0.3129661597f
Cl_s89 s89 0 0.0175183371407f
Cl_s90 s90 0 0.0454666239002f
Cl_s91 s91 0 0.499545614507f
Cl_s92 s92 0 0.0172538016677f
Cl_s93 s93 0 0.368537685213f
Cl_s94 s94 0 0.130297048406f
Cl_s95 s95 0 23.4103785955f
Cl_s96 s96 0 0.471127846902f
Cl_s97 s97 0 0.334436913929f
Cl_s98 s98 0 4.20076746206f
Cl_s99 s99 0 4.02486055718f
Cl_s100 s100 0 6.68601878634f
Cl_s101 s101 0 6.10430906636f
Cl_s102 s102 0 3.89469590106f
Cl_s103 s103 0 3.64683487768f
Cl_s104 s104 0 0.0299627916311f
Cl_s105 s105 0 0.0184716952292f
Cl_s106 s106 0 0.472255567868f
Cl_s107 s107 0 0.577608198741f
Cl_s108 s108 0 0.0543515026199f
Cl_s109 s109 0 0.112536290489f
Cl_s110 s110 0 0.494894710961f
Cl_s111 s111 0 0.435744129711f
Cl_s112 s112 0 0.0165489398189f
Cl_s113 s113 0 0.12084837399f
Cl_s114 s114 0 0.0408803029179f
Cl_s115 s115 0 0.0501393624438f
Cl_s116 s116 0 0.0646007616644f
Cl_s117 s117 0 14.5814676184f
Cl_s118 s118 0 15.6166730604f
Cl_s119 s119 0 0.0667759595061f
Cl_s120 s120 0 3.36109347221f
Cl_s121 s121 0 33.5560385358f
Cl_s122 s122 0 9.02114906867f
Cl_s123 s123 0 66.4422838578f
Cl_s124 s124 0 0.152738447294f
Cl_s125 s125 0 4.41392352807f
Cl_s126 s126 0 47.6643352996f
Cl_s127 s127 0 0.436725539381f
Cl_s128 s128 0 0.0493903666957f
Cl_s129 s129 0 0.614119341229f
Cl_s130 s130 0 0.148215044278f
Cl_s131 s131 0 21.9774475151f
Cl_s132 s132 0 3.94057957633f
Cl_s133 s133 0 56.0676079547f
Cl_s134 s134 0 9.08595487783f
Cl_s135 s135 0 0.104100997939f
Cl_s136 s136 0 99.2823841198f
Cl_s137 s137 0 0.149197430265f
Cl_s138 s138 0 0.612904225445f
Cl_s139 s139 0 0.0116296166205f
Cl_s140 s140 0 0.68272683607f
Cl_s141 s141 0 0.0131647112647f
Cl_s142 s142 0 68.1005804974f
Cl_s143 s143 0 0.158004887222f
Cl_s144 s144 0 16.0640320169f
Cl_s145 s145 0 2.24755251677f
Cl_s146 s146 0 0.558601565825f
Cl_s147 s147 0 11.3927326558f
Cl_s148 s148 0 5.79652452242f
Cl_s149 s149 0 0.0225515963911f
Cl_s150 s150 0 0.157242849812f
Cl_s151 s151 0 0.0340526507371f
Cl_s152 s152 0 0.103894854599f
Cl_s153 s153 0 5.81056290892f
Cl_s154 s154 0 5.74863246878f
Cl_s155 s155 0 21.2714342726f
Cl_s156 s156 0 10.0483868537f
Cl_s157 s157 0 0.058339263593f
Cl_s158 s158 0 0.0529157857842f
Cl_s159 s159 0 0.224239535014f
Cl_s160 s160 0 20.067737019f
Cl_s161 s161 0 0.397459484467f
Cl_s162 s162 0 0.0752876337368f
Cl_s163 s163 0 10.532613109f
Cl_s164 s164 0 0.0698953195f
Cl_s165 s165 0 2.5145800689f
Cl_s166 s166 0 8.35065537636f
Cl_s167 s167 0 0.298865219953f
Cl_s168 s168 0 12.446727207f
Cl_s169 s169 0 0.0214720615906f
Cl_s170 s170 0 0.0220417057412f
Cl_s171 s171 0 3.17674496634f
Cl_s172 s172 0 1.29856394918f
Cl_s173 s173 0 0.0977408828121f
Cl_s174 s174 0 24.3598017191f
Cl_s175 s175 0 0.0724565818651f
Cl_s176 s176 0 0.0126984109413f
Cl_s177 s177 0 0.0965416366573f
Cl_s178 s178 0 0.0122106911857f
Cl_s179 s179 0 2.2710448753f
Cl_s180 s180 0 0.0222962021511f
Cl_s181 s181 0 0.379518674564f
Cl_s182 s182 0 9.00427508191f
