*SPEF "IEEE 1481-1998"
*DESIGN "wide_300_w2"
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
s7 O
s8 O
s9 O
s10 O
s11 O
s12 O
s13 O
s14 O
s15 O
s16 O
s17 O
s18 O
s19 O
s20 O
s21 O
s22 O
s23 O
s24 O
s25 O
s26 O
s27 O
s28 O
s29 O
s30 O
s31 O
s32 O
s33 O
s34 O
s35 O
s36 O
s37 O
s38 O
s39 O
s40 O
s41 O
s42 O
s43 O
s44 O
s45 O
s46 O
s47 O
s48 O
s49 O
s50 O
s51 O
s52 O
s53 O
s54 O
s55 O
s56 O
s57 O
s58 O
s59 O
s60 O
s61 O
s62 O
s63 O
s64 O
s65 O
s66 O
s67 O
s68 O
s69 O
s70 O
s71 O
s72 O
s73 O
s74 O
s75 O
s76 O
s77 O
s78 O
s79 O
s80 O
s81 O
s82 O
s83 O
s84 O
s85 O
s86 O
s87 O
s88 O
s89 O
s90 O
s91 O
s92 O
s93 O
s94 O
s95 O
s96 O
s97 O
s98 O
s99 O
s100 O
s101 O
s102 O
s103 O
s104 O
s105 O
s106 O
s107 O
s108 O
s109 O
s110 O
s111 O
s112 O
s113 O
s114 O
s115 O
s116 O
s117 O
s118 O
s119 O
s120 O
s121 O
s122 O
s123 O
s124 O
s125 O
s126 O
s127 O
s128 O
s129 O
s130 O
s131 O
s132 O
s133 O
s134 O
s135 O
s136 O
s137 O
s138 O
s139 O
s140 O
s141 O
s142 O
s143 O
s144 O
s145 O
s146 O
s147 O
s148 O
s149 O
s150 O
s151 O
s152 O
s153 O
s154 O
s155 O
s156 O
s157 O
s158 O
s159 O
s160 O
s161 O
s162 O
s163 O
s164 O
s165 O
s166 O
s167 O
s168 O
s169 O
s170 O
s171 O
s172 O
s173 O
s174 O
s175 O
s176 O
s177 O
s178 O
s179 O
s180 O
s181 O
s182 O

*D_NET wide_300_w2 2864.23116868
*CONN
*P in I
*P s1 O *L 2.65232570983
*P s2 O *L 0.112301305998
*P s3 O *L 0.0386517635796
*P s4 O *L 0.0892729424594
*P s5 O *L 0.28988260741
*P s6 O *L 8.40711979913
*P s7 O *L 0.0150174927089
*P s8 O *L 0.688594986359
*P s9 O *L 12.618276739
*P s10 O *L 0.0354119472452
*P s11 O *L 19.4873579809
*P s12 O *L 0.0589755994287
*P s13 O *L 4.51625377759
*P s14 O *L 90.0037451497
*P s15 O *L 6.04329774934
*P s16 O *L 27.0060168315
*P s17 O *L 1.5720868435
*P s18 O *L 3.20023909848
*P s19 O *L 90.9765956609
*P s20 O *L 1.62068821998
*P s21 O *L 0.358235410626
*P s22 O *L 19.0990968524
*P s23 O *L 0.171543834925
*P s24 O *L 0.847359770206
*P s25 O *L 0.117311371566
*P s26 O *L 27.4553669395
*P s27 O *L 0.135936847259
*P s28 O *L 0.501137209313
*P s29 O *L 9.23940888985
*P s30 O *L 10.1819094856
*P s31 O *L 72.9591128316
*P s32 O *L 31.6823324584
*P s33 O *L 0.045050794535
*P s34 O *L 0.0210882762406
*P s35 O *L 1.52223080673
*P s36 O *L 0.0375336095463
*P s37 O *L 4.62380490924
*P s38 O *L 2.12906628863
*P s39 O *L 66.0977390816
*P s40 O *L 2.98665911614
*P s41 O *L 9.63118249526
*P s42 O *L 16.3316879896
*P s43 O *L 0.0195476273332
*P s44 O *L 75.7690527342
*P s45 O *L 18.8765802489
*P s46 O *L 0.255943698005
*P s47 O *L 4.19597258037
*P s48 O *L 65.5840360169
*P s49 O *L 15.8176379823
*P s50 O *L 0.0448416687849
*P s51 O *L 0.106011646465
*P s52 O *L 0.0272879032878
*P s53 O *L 0.479471693255
*P s54 O *L 0.011576676086
*P s55 O *L 7.45765805728
*P s56 O *L 91.7930207685
*P s57 O *L 72.9595349628
*P s58 O *L 0.414578169682
*P s59 O *L 0.0148145568868
*P s60 O *L 3.25464769271
*P s61 O *L 0.0189581502008
*P s62 O *L 1.3144014649
*P s63 O *L 1.62563346132
*P s64 O *L 1.37976825442
*P s65 O *L 7.19154859133
*P s66 O *L 56.7400622411
*P s67 O *L 1.02460386881
*P s68 O *L 1.79576328915
*P s69 O *L 57.348493001
*P s70 O *L 16.6834159684
*P s71 O *L 5.07330571292
*P s72 O *L 0.176217585667
*P s73 O *L 0.0145653551917
*P s74 O *L 0.047193721478
*P s75 O *L 0.654320948199
*P s76 O *L 0.0194988718268
*P s77 O *L 7.53229460728
*P s78 O *L 2.34582934831
*P s79 O *L 15.3272936665
*P s80 O *L 0.822257169866
*P s81 O *L 4.11388203731
*P s82 O *L 4.1167357029
*P s83 O *L 0.0164394832132
*P s84 O *L 0.289147410909
*P s85 O *L 0.346089211353
*P s86 O *L 0.483673892
*P s87 O *L 0.385949885276
*P s88 O *L 0.3129661597
*P s89 O *L 0.0175183371407
*P s90 O *L 0.0454666239002
*P s91 O *L 0.499545614507
*P s92 O *L 0.0172538016677
*P s93 O *L 0.368537685213
*P s94 O *L 0.130297048406
*P s95 O *L 23.4103785955
*P s96 O *L 0.471127846902
*P s97 O *L 0.334436913929
*P s98 O *L 4.20076746206
*P s99 O *L 4.02486055718
*P s100 O *L 6.68601878634
*P s101 O *L 6.10430906636
*P s102 O *L 3.89469590106
*P s103 O *L 3.64683487768
*P s104 O *L 0.0299627916311
*P s105 O *L 0.0184716952292
*P s106 O *L 0.472255567868
*P s107 O *L 0.577608198741
*P s108 O *L 0.0543515026199
*P s109 O *L 0.112536290489
*P s110 O *L 0.494894710961
*P s111 O *L 0.435744129711
*P s112 O *L 0.0165489398189
*P s113 O *L 0.12084837399
*P s114 O *L 0.0408803029179
*P s115 O *L 0.0501393624438
*P s116 O *L 0.0646007616644
*P s117 O *L 14.5814676184
*P s118 O *L 15.6166730604
*P s119 O *L 0.0667759595061
*P s120 O *L 3.36109347221
*P s121 O *L 33.5560385358
*P s122 O *L 9.02114906867
*P s123 O *L 66.4422838578
*P s124 O *L 0.152738447294
*P s125 O *L 4.41392352807
*P s126 O *L 47.6643352996
*P s127 O *L 0.436725539381
*P s128 O *L 0.0493903666957
*P s129 O *L 0.614119341229
*P s130 O *L 0.148215044278
*P s131 O *L 21.9774475151
*P s132 O *L 3.94057957633
*P s133 O *L 56.0676079547
*P s134 O *L 9.08595487783
*P s135 O *L 0.104100997939
*P s136 O *L 99.2823841198
*P s137 O *L 0.149197430265
*P s138 O *L 0.612904225445
*P s139 O *L 0.0116296166205
*P s140 O *L 0.68272683607
*P s141 O *L 0.0131647112647
*P s142 O *L 68.1005804974
*P s143 O *L 0.158004887222
*P s144 O *L 16.0640320169
*P s145 O *L 2.24755251677
*P s146 O *L 0.558601565825
*P s147 O *L 11.3927326558
*P s148 O *L 5.79652452242
*P s149 O *L 0.0225515963911
*P s150 O *L 0.157242849812
*P s151 O *L 0.0340526507371
*P s152 O *L 0.103894854599
*P s153 O *L 5.81056290892
*P s154 O *L 5.74863246878
*P s155 O *L 21.2714342726
*P s156 O *L 10.0483868537
*P s157 O *L 0.058339263593
*P s158 O *L 0.0529157857842
*P s159 O *L 0.224239535014
*P s160 O *L 20.067737019
*P s161 O *L 0.397459484467
*P s162 O *L 0.0752876337368
*P s163 O *L 10.532613109
*P s164 O *L 0.0698953195
*P s165 O *L 2.5145800689
*P s166 O *L 8.35065537636
*P s167 O *L 0.298865219953
*P s168 O *L 12.446727207
*P s169 O *L 0.0214720615906
*P s170 O *L 0.0220417057412
*P s171 O *L 3.17674496634
*P s172 O *L 1.29856394918
*P s173 O *L 0.0977408828121
*P s174 O *L 24.3598017191
*P s175 O *L 0.0724565818651
*P s176 O *L 0.0126984109413
*P s177 O *L 0.0965416366573
*P s178 O *L 0.0122106911857
*P s179 O *L 2.2710448753
*P s180 O *L 0.0222962021511
*P s181 O *L 0.379518674564
*P s182 O *L 9.00427508191
*CAP
1 wide_300_w2:1 1.07044445079
2 wide_300_w2:2 66.5255091452
3 wide_300_w2:3 4.87916541622
4 wide_300_w2:4 1.28274862693
5 wide_300_w2:5 94.7146744738
6 wide_300_w2:6 24.382681834
7 wide_300_w2:7 0.827321388514
8 wide_300_w2:8 31.3038916389
9 wide_300_w2:9 0.436467343639
10 wide_300_w2:10 0.486952207985
11 wide_300_w2:11 1.45019069622
12 wide_300_w2:12 0.062339388393
13 wide_300_w2:13 4.13865590657
14 wide_300_w2:14 0.148362937944
15 wide_300_w2:15 23.5876287447
16 wide_300_w2:16 0.134701827293
17 s1 0.202402307041
18 wide_300_w2:17 0.781305606358
19 wide_300_w2:18 34.9475776028
20 wide_300_w2:19 45.3213445356
21 wide_300_w2:20 1.43699389894
22 wide_300_w2:21 0.701163035329
23 wide_300_w2:22 2.67315347012
24 wide_300_w2:23 72.5365951345
25 wide_300_w2:24 5.44963101369
26 s2 0.142843781001
27 wide_300_w2:25 3.82900755698
28 wide_300_w2:26 0.037095866313
29 wide_300_w2:27 0.26076817106
30 wide_300_w2:28 60.6576614097
31 wide_300_w2:29 10.4346777773
32 wide_300_w2:30 0.294993854085
33 wide_300_w2:31 1.1243824255
34 s3 13.1792166701
35 wide_300_w2:32 1.29083367704
36 s4 0.394033229988
37 wide_300_w2:33 4.75404841756
38 wide_300_w2:34 0.199838276978
39 wide_300_w2:35 2.50073452534
40 wide_300_w2:36 0.0239934368452
41 s5 0.101283593707
42 s6 4.93595517565
43 wide_300_w2:37 0.0150430683926
44 wide_300_w2:38 0.637750026883
45 wide_300_w2:39 0.474210240873
46 wide_300_w2:40 0.682023055107
47 wide_300_w2:41 0.455519218219
48 wide_300_w2:42 0.0320182095351
49 s7 0.0721112318418
50 wide_300_w2:43 0.0573670733597
51 wide_300_w2:44 0.147829548466
52 wide_300_w2:45 0.0158457780384
53 wide_300_w2:46 0.0673387748267
54 wide_300_w2:47 10.0657199805
55 wide_300_w2:48 18.2684780769
56 wide_300_w2:49 17.1249487333
57 s8 0.0955115756716
58 wide_300_w2:50 0.0481825645417
59 s9 0.061985396786
60 wide_300_w2:51 76.9269956409
61 wide_300_w2:52 6.34278292865
62 s10 0.543588424765
63 wide_300_w2:53 0.0146236888308
64 wide_300_w2:54 1.26901725112
65 wide_300_w2:55 0.0828670306836
66 wide_300_w2:56 1.91597700181
67 s11 0.239958192698
68 s12 0.0652472325364
69 s13 0.118573846405
70 wide_300_w2:57 66.0280726403
71 wide_300_w2:58 84.7152794859
72 wide_300_w2:59 63.0347817533
73 wide_300_w2:60 7.61307637442
74 s14 0.0347749294801
75 s15 0.230820969025
76 wide_300_w2:61 15.3492172938
77 s16 0.0160865841579
78 s17 0.0159286080919
79 wide_300_w2:62 4.8459831901
80 wide_300_w2:63 0.216623096181
81 wide_300_w2:64 0.0730075000798
82 wide_300_w2:65 0.681776171421
83 s18 1.72017988388
84 wide_300_w2:66 0.024363570103
85 s19 2.38472106929
86 wide_300_w2:67 1.01711923633
87 wide_300_w2:68 2.18617842645
88 wide_300_w2:69 0.0329613954839
89 s20 1.22887577359
90 wide_300_w2:70 0.0162069274101
91 s21 0.0290169602193
92 s22 0.0790773146565
93 wide_300_w2:71 0.0105250756462
94 wide_300_w2:72 0.136229159768
95 wide_300_w2:73 0.508232715453
96 wide_300_w2:74 1.27533827054
97 s23 1.06887831618
98 wide_300_w2:75 7.24464335056
99 wide_300_w2:76 2.68604953926
100 wide_300_w2:77 91.1380971352
101 s24 0.684124129096
102 wide_300_w2:78 7.26343026334
103 s25 0.307746261735
104 s26 3.63777244447
105 s27 69.0310700559
106 wide_300_w2:79 40.203211113
107 s28 0.0192646551908
108 s29 38.1499052371
109 s30 18.3795080381
110 s31 0.0172740026986
111 s32 1.20229222354
112 s33 5.76503358613
113 s34 12.7704435612
114 wide_300_w2:80 0.0321373309226
115 s35 46.6373243292
116 s36 1.51846106785
117 wide_300_w2:81 0.0113156477599
118 wide_300_w2:82 0.18186251549
119 wide_300_w2:83 0.115966805533
120 s37 0.749939494367
121 s38 0.434816845463
122 wide_300_w2:84 0.0145691880269
123 s39 0.029676607406
124 wide_300_w2:85 0.0135098209447
125 s40 7.18050766382
126 wide_300_w2:86 0.0154325511312
127 s41 0.168148239294
128 s42 0.756958529367
129 s43 0.011204024072
130 wide_300_w2:87 0.0150382845851
131 s44 38.8122918326
132 s45 28.8743278359
133 s46 0.121505713992
134 wide_300_w2:88 0.440974171731
135 s47 0.609845510742
136 s48 0.20810735525
137 s49 5.47370119791
138 s50 16.7157576466
139 s51 0.0486914111489
140 s52 0.324213794123
141 s53 65.0625389151
142 s54 1.8222467507
143 s55 0.0600547505837
144 wide_300_w2:89 0.912118581285
145 wide_300_w2:90 0.480030866838
146 wide_300_w2:91 0.0206514585407
147 s56 5.10970830797
148 wide_300_w2:92 21.1587588623
149 s57 0.869428049814
150 s58 0.0771653481959
151 s59 9.22154996151
152 wide_300_w2:93 0.0282882344695
153 s60 0.0853330779342
154 s61 0.0244453663103
155 s62 0.492419388408
156 s63 43.3332431355
157 s64 3.36122383722
158 s65 1.17562552762
159 s66 0.38104209421
160 wide_300_w2:94 0.268311816688
161 s67 26.9679348317
162 s68 16.9459310164
163 s69 9.34269022017
164 wide_300_w2:95 9.98528672161
165 s70 0.0183741702357
166 s71 7.73624023376
167 s72 0.0851483357478
168 s73 0.559977285038
169 wide_300_w2:96 0.0162908965618
170 s74 0.0120690208586
171 s75 0.010451138047
172 s76 32.1546929819
173 s77 1.01082800843
174 s78 7.51258088351
175 s79 7.89908369404
176 s80 1.66725505697
177 s81 0.453878996077
178 s82 3.07938150131
179 s83 0.0155126593984
180 s84 33.906097854
181 s85 4.39960471222
182 wide_300_w2:97 0.0565076894629
183 wide_300_w2:98 13.1792488616
184 s86 4.4833484816
185 wide_300_w2:99 0.71920247155
186 s87 21.9659469169
187 wide_300_w2:100 7.21314975805
188 wide_300_w2:101 47.3098589956
189 s88 3.88287313365
190 s89 5.33446002544
191 s90 30.1323984926
192 wide_300_w2:102 0.0843732990866
193 wide_300_w2:103 0.0527970019341
194 s91 60.6526192802
195 s92 30.3022867657
196 wide_300_w2:104 0.132119279081
197 s93 0.0386378045872
198 s94 0.316773563745
199 wide_300_w2:105 0.0135661130463
200 s95 0.0627301147091
201 s96 2.18677437517
202 s97 5.23518461706
203 wide_300_w2:106 7.22536492973
204 s98 31.2559171701
205 s99 2.39413851225
206 s100 5.54366379708
207 s101 4.18878150294
208 s102 20.8191765853
209 s103 11.1108125872
210 s104 1.38778242213
211 wide_300_w2:107 0.0407906099731
212 s105 2.8690354127
213 s106 0.114919420711
214 wide_300_w2:108 0.98463100381
215 s107 0.0689625583082
216 s108 0.0158708083372
217 s109 12.7280469583
218 s110 0.0567585699568
219 wide_300_w2:109 0.0413139661828
220 s111 0.0194981324917
221 s112 0.0781404222566
222 wide_300_w2:110 0.053155377233
223 s113 0.353957363309
224 s114 0.153893021795
225 wide_300_w2:111 3.7708287538
226 s115 0.133124008447
227 s116 4.15625296677
228 s117 0.0999488182254
229 s118 74.5417662155
230 s119 3.18973759121
231 s120 3.82373148875
232 s121 0.0475077406513
233 wide_300_w2:112 0.0242679657372
234 s122 0.654020430304
235 wide_300_w2:113 0.234890958772
236 s123 0.457171450199
237 s124 16.6066486353
238 wide_300_w2:114 6.23575034799
239 s125 0.0106470961922
240 s126 0.0571207856006
241 s127 1.16822850717
242 s128 39.0855066322
243 s129 1.58618047348
244 s130 0.0251152996039
245 s131 74.187088856
246 s132 69.3197891585
247 s133 0.162060527002
248 s134 1.72756864391
249 s135 0.0265346201861
250 s136 47.5380419418
251 s137 22.9373678828
252 s138 21.0821176486
253 s139 8.74573122866
254 s140 2.11912788645
255 s141 30.5737105204
256 s142 4.49456124785
257 s143 86.9416889985
258 s144 0.682532940909
259 s145 0.768354835135
260 s146 14.6480503914
261 s147 0.096136239114
262 s148 9.01560721389
263 s149 0.0109679845237
264 wide_300_w2:115 4.75623999786
265 s150 0.180107084572
266 s151 4.05215454196
267 s152 2.2157656232
268 s153 2.48695833996
269 s154 6.84801357991
270 s155 0.0418902756104
271 wide_300_w2:116 0.864536287043
272 s156 9.03747855623
273 s157 0.231595047283
274 wide_300_w2:117 0.160385180589
275 s158 0.0132242317983
276 s159 0.397171550782
277 s160 0.010143522694
278 s161 0.982992570086
279 s162 0.0455113760792
280 s163 43.2736052647
281 s164 13.4525700161
282 s165 45.1709156456
283 s166 0.155305248067
284 s167 0.0413359350537
285 s168 0.772448625269
286 s169 3.5157743982
287 s170 0.180330398076
288 s171 15.6197744794
289 s172 0.0142287002787
290 s173 1.33282249542
291 s174 3.02992905086
292 s175 1.72217668468
293 s176 0.11410961365
294 s177 27.5982494173
295 s178 30.7015734854
296 s179 0.0710670936821
297 s180 0.243946053186
298 s181 10.727338905
299 s182 68.5267837843
*RES
1 in wide_300_w2:1 2746.46615383
2 wide_300_w2:1 wide_300_w2:2 15755.4303175
3 wide_300_w2:2 wide_300_w2:3 9.40014167117
4 wide_300_w2:1 wide_300_w2:4 340.709653625
5 in wide_300_w2:5 2.03750361086
6 in wide_300_w2:6 383.45659892
7 wide_300_w2:3 wide_300_w2:7 264.485099068
8 wide_300_w2:7 wide_300_w2:8 1.25679707717
9 wide_300_w2:6 wide_300_w2:9 494.279902912
10 in wide_300_w2:10 101.893427203
11 wide_300_w2:5 wide_300_w2:11 3169.02727611
12 wide_300_w2:9 wide_300_w2:12 3337.71705766
13 wide_300_w2:7 wide_300_w2:13 64.2688465873
14 wide_300_w2:3 wide_300_w2:14 52.6772157961
15 wide_300_w2:13 wide_300_w2:15 142.20033466
16 wide_300_w2:8 wide_300_w2:16 4.71782539136
17 wide_300_w2:15 s1 333.793737186
18 wide_300_w2:5 wide_300_w2:17 592.700666539
19 wide_300_w2:16 wide_300_w2:18 16306.353675
20 wide_300_w2:8 wide_300_w2:19 2.55396566135
21 wide_300_w2:7 wide_300_w2:20 1466.44303381
22 wide_300_w2:2 wide_300_w2:21 1975.84602796
23 wide_300_w2:16 wide_300_w2:22 13187.4727282
24 in wide_300_w2:23 23.8318404308
25 wide_300_w2:20 wide_300_w2:24 182.743699838
26 wide_300_w2:3 s2 2.89745207725
27 wide_300_w2:12 wide_300_w2:25 5190.45366863
28 wide_300_w2:20 wide_300_w2:26 751.172402427
29 in wide_300_w2:27 3.78081346963
30 wide_300_w2:22 wide_300_w2:28 14.1581012306
31 wide_300_w2:5 wide_300_w2:29 4044.33339328
32 wide_300_w2:1 wide_300_w2:30 255.220034228
33 wide_300_w2:19 wide_300_w2:31 871.994699012
34 in s3 33.6257098772
35 wide_300_w2:28 wide_300_w2:32 1.31701540053
36 in s4 273.407420329
37 wide_300_w2:26 wide_300_w2:33 2.5462293132
38 wide_300_w2:16 wide_300_w2:34 6.70285894774
39 in wide_300_w2:35 21.7688078071
40 in wide_300_w2:36 1760.08761284
41 wide_300_w2:16 s5 21.0198232873
42 wide_300_w2:12 s6 26.8468820751
43 wide_300_w2:16 wide_300_w2:37 560.813363266
44 wide_300_w2:35 wide_300_w2:38 337.595020308
45 in wide_300_w2:39 15.1433568409
46 in wide_300_w2:40 1020.18736174
47 wide_300_w2:4 wide_300_w2:41 6276.22092572
48 in wide_300_w2:42 6.4050342888
49 wide_300_w2:28 s7 637.97924394
50 wide_300_w2:1 wide_300_w2:43 13455.1913589
51 wide_300_w2:18 wide_300_w2:44 2453.35049048
52 wide_300_w2:30 wide_300_w2:45 568.476148183
53 in wide_300_w2:46 6021.0006584
54 wide_300_w2:4 wide_300_w2:47 540.332780673
55 wide_300_w2:16 wide_300_w2:48 11.7555871918
56 wide_300_w2:28 wide_300_w2:49 1.7910821356
57 wide_300_w2:19 s8 2750.56215749
58 wide_300_w2:45 wide_300_w2:50 1046.62959563
59 wide_300_w2:43 s9 4.2768071348
60 wide_300_w2:30 wide_300_w2:51 6022.76450131
61 in wide_300_w2:52 565.021177137
62 wide_300_w2:28 s10 373.452942556
63 wide_300_w2:18 wide_300_w2:53 1.09411499252
64 in wide_300_w2:54 8.48533577123
65 wide_300_w2:40 wide_300_w2:55 1603.01974864
66 wide_300_w2:31 wide_300_w2:56 66.9897342467
67 wide_300_w2:23 s11 2.12368157275
68 in s12 10510.7816023
69 in s13 1764.52070258
70 wide_300_w2:9 wide_300_w2:57 166.866927202
71 wide_300_w2:49 wide_300_w2:58 168.408958793
72 wide_300_w2:19 wide_300_w2:59 3154.47041158
73 wide_300_w2:14 wide_300_w2:60 2723.3019965
74 wide_300_w2:58 s14 34.2596250477
75 wide_300_w2:14 s15 59.6871711083
76 in wide_300_w2:61 11290.6247913
77 wide_300_w2:21 s16 40.1837277578
78 wide_300_w2:9 s17 1403.20356034
79 wide_300_w2:51 wide_300_w2:62 1236.92548538
80 wide_300_w2:31 wide_300_w2:63 12042.0720875
81 wide_300_w2:53 wide_300_w2:64 1.31222552254
82 wide_300_w2:28 wide_300_w2:65 3027.12277565
83 wide_300_w2:34 s18 812.146735438
84 wide_300_w2:39 wide_300_w2:66 110.029590817
85 in s19 109.862164508
86 in wide_300_w2:67 8.11717874029
87 wide_300_w2:58 wide_300_w2:68 3476.81166288
88 in wide_300_w2:69 47.8630572983
89 wide_300_w2:11 s20 1021.3421255
90 wide_300_w2:2 wide_300_w2:70 14664.3371321
91 wide_300_w2:52 s21 625.02355212
92 wide_300_w2:10 s22 2.95901154926
93 in wide_300_w2:71 2299.31946046
94 wide_300_w2:46 wide_300_w2:72 1.05334858762
95 wide_300_w2:25 wide_300_w2:73 810.761782707
96 wide_300_w2:70 wide_300_w2:74 144.989156745
97 in s23 16.9369530461
98 wide_300_w2:50 wide_300_w2:75 3.82830494033
99 wide_300_w2:57 wide_300_w2:76 28.7833843209
100 wide_300_w2:27 wide_300_w2:77 1240.3526622
101 wide_300_w2:42 s24 406.828157621
102 wide_300_w2:43 wide_300_w2:78 81.7967726061
103 wide_300_w2:69 s25 189.474269073
104 wide_300_w2:75 s26 24.7937475538
105 wide_300_w2:71 s27 16679.5996802
106 in wide_300_w2:79 1.04348585689
107 wide_300_w2:2 s28 58.5712490789
108 wide_300_w2:32 s29 2.48467868086
109 in s30 5.99156516966
110 wide_300_w2:12 s31 14708.5395988
111 wide_300_w2:40 s32 11534.6784418
112 wide_300_w2:22 s33 1.40684339671
113 in s34 7344.56383425
114 wide_300_w2:18 wide_300_w2:80 5811.66811716
115 wide_300_w2:20 s35 1669.63304395
116 in s36 198.864488582
117 wide_300_w2:40 wide_300_w2:81 6.5489666109
118 wide_300_w2:66 wide_300_w2:82 59.7302391871
119 wide_300_w2:71 wide_300_w2:83 11455.6677567
120 wide_300_w2:68 s37 58.0791166078
121 wide_300_w2:15 s38 1.5732701315
122 wide_300_w2:64 wide_300_w2:84 128.935319419
123 in s39 6693.19692436
124 wide_300_w2:74 wide_300_w2:85 41.105734425
125 in s40 13399.1502986
126 in wide_300_w2:86 887.701023734
127 in s41 3940.66441241
128 wide_300_w2:48 s42 84.4161494977
129 wide_300_w2:50 s43 1226.35117614
130 wide_300_w2:86 wide_300_w2:87 125.898028731
131 wide_300_w2:68 s44 11625.4716335
132 wide_300_w2:40 s45 1.12255433403
133 wide_300_w2:74 s46 158.326614371
134 wide_300_w2:59 wide_300_w2:88 231.139410612
135 wide_300_w2:88 s47 3172.73411922
136 wide_300_w2:61 s48 596.462801841
137 wide_300_w2:27 s49 2.29183823913
138 wide_300_w2:29 s50 8.44034249793
139 in s51 3968.46043023
140 wide_300_w2:20 s52 3400.08947753
141 wide_300_w2:3 s53 199.514200797
142 wide_300_w2:84 s54 6060.08238682
143 wide_300_w2:51 s55 3.96183686966
144 in wide_300_w2:89 9.76143393465
145 wide_300_w2:77 wide_300_w2:90 4.44613961355
146 wide_300_w2:45 wide_300_w2:91 12857.731678
147 wide_300_w2:78 s56 10.3634143949
148 wide_300_w2:38 wide_300_w2:92 1.32466801846
149 wide_300_w2:49 s57 350.052297915
150 wide_300_w2:7 s58 11280.3997532
151 in s59 2.92895188108
152 in wide_300_w2:93 2.13100813794
153 wide_300_w2:2 s60 52.5996855099
154 wide_300_w2:90 s61 17.139885465
155 wide_300_w2:65 s62 2.75606535206
156 in s63 27.7572014698
157 wide_300_w2:76 s64 566.633964833
158 wide_300_w2:62 s65 980.138599508
159 wide_300_w2:24 s66 197.782421549
160 in wide_300_w2:94 4786.0371936
161 wide_300_w2:41 s67 14639.793253
162 wide_300_w2:58 s68 3.86027984173
163 wide_300_w2:44 s69 1.48941715228
164 in wide_300_w2:95 2.18469414451
165 wide_300_w2:30 s70 933.821740715
166 wide_300_w2:56 s71 39.6551110058
167 in s72 9.28393412006
168 in s73 2.57160109525
169 wide_300_w2:21 wide_300_w2:96 96.6301093044
170 wide_300_w2:87 s74 30.8228345406
171 in s75 13363.8069456
172 wide_300_w2:17 s76 419.11896625
173 wide_300_w2:82 s77 26.7712270487
174 wide_300_w2:54 s78 10.7676980093
175 wide_300_w2:54 s79 3616.42620402
176 in s80 6.66690999307
177 in s81 76.7501985034
178 in s82 57.0364913888
179 wide_300_w2:9 s83 24.8144265433
180 wide_300_w2:70 s84 1393.87551932
181 in s85 24.0929106227
182 wide_300_w2:9 wide_300_w2:97 1929.6052189
183 wide_300_w2:37 wide_300_w2:98 1.52666726574
184 in s86 1.9646373121
185 in wide_300_w2:99 8715.2892522
186 in s87 33.0144227428
187 wide_300_w2:92 wide_300_w2:100 945.153537296
188 wide_300_w2:79 wide_300_w2:101 14.8605279969
189 wide_300_w2:20 s88 2.64539334908
190 wide_300_w2:70 s89 1.24868460438
191 wide_300_w2:101 s90 1.90240513714
192 wide_300_w2:79 wide_300_w2:102 2497.79591089
193 wide_300_w2:101 wide_300_w2:103 1.56491545523
194 wide_300_w2:95 s91 57.2814187007
195 wide_300_w2:96 s92 630.84505134
196 wide_300_w2:97 wide_300_w2:104 832.123019075
197 wide_300_w2:7 s93 19.551317357
198 wide_300_w2:13 s94 72.8195982947
199 wide_300_w2:2 wide_300_w2:105 319.216353409
200 wide_300_w2:77 s95 2.31442782842
201 wide_300_w2:43 s96 2126.10408676
202 wide_300_w2:81 s97 10799.0995921
203 wide_300_w2:72 wide_300_w2:106 6.29788953283
204 wide_300_w2:100 s98 17542.2809537
205 in s99 970.305316508
206 wide_300_w2:102 s100 7042.29577622
207 wide_300_w2:49 s101 55.9606500123
208 wide_300_w2:82 s102 18.0757407815
209 wide_300_w2:3 s103 13048.2923904
210 wide_300_w2:36 s104 7247.23777545
211 in wide_300_w2:107 21.946946427
212 wide_300_w2:97 s105 325.766798588
213 in s106 253.295616674
214 wide_300_w2:50 wide_300_w2:108 5.77800230234
215 wide_300_w2:58 s107 2.14454915082
216 wide_300_w2:33 s108 5944.68670176
217 wide_300_w2:70 s109 16877.867008
218 wide_300_w2:56 s110 1.52864257791
219 in wide_300_w2:109 60.9558084092
220 in s111 63.4972792917
221 wide_300_w2:50 s112 3736.09469363
222 wide_300_w2:94 wide_300_w2:110 25.3413549954
223 in s113 1159.66171871
224 wide_300_w2:11 s114 2341.41745274
225 in wide_300_w2:111 3.84239322112
226 wide_300_w2:106 s115 4424.38162678
227 wide_300_w2:80 s116 390.87648667
228 wide_300_w2:20 s117 8.93206478186
229 wide_300_w2:73 s118 3.33565326658
230 wide_300_w2:86 s119 1.01213034
231 wide_300_w2:83 s120 180.210151227
232 wide_300_w2:47 s121 18.2335684504
233 in wide_300_w2:112 124.435702379
234 wide_300_w2:34 s122 1718.42466758
235 wide_300_w2:87 wide_300_w2:113 17336.3998343
236 wide_300_w2:25 s123 3.80032591348
237 wide_300_w2:92 s124 2218.43233797
238 wide_300_w2:4 wide_300_w2:114 19157.9757855
239 in s125 6.15201105384
240 wide_300_w2:83 s126 6939.00807137
241 wide_300_w2:98 s127 2.39432959109
242 wide_300_w2:99 s128 3.09684391381
243 in s129 5.4575274559
244 in s130 1.0629251165
245 wide_300_w2:107 s131 10.2951968568
246 wide_300_w2:67 s132 1.32167032348
247 wide_300_w2:89 s133 3.67479148987
248 wide_300_w2:109 s134 23.0930249183
249 wide_300_w2:15 s135 17981.0498674
250 in s136 2561.00004162
251 wide_300_w2:47 s137 3.09781542278
252 in s138 1161.51391859
253 wide_300_w2:112 s139 1715.53076279
254 wide_300_w2:81 s140 61.4879605037
255 wide_300_w2:47 s141 3703.86345217
256 wide_300_w2:51 s142 4.35370376228
257 wide_300_w2:56 s143 2.25326743478
258 wide_300_w2:111 s144 472.173638741
259 in s145 18204.1218791
260 wide_300_w2:93 s146 62.4428854301
261 in s147 3.75689807034
262 wide_300_w2:16 s148 19946.7364744
263 in s149 1.12231486952
264 in wide_300_w2:115 857.019049516
265 wide_300_w2:110 s150 361.848593998
266 wide_300_w2:102 s151 224.387313979
267 wide_300_w2:92 s152 12387.3582131
268 in s153 62.3429454104
269 wide_300_w2:85 s154 6.46761616845
270 wide_300_w2:55 s155 332.858210669
271 wide_300_w2:96 wide_300_w2:116 19911.0277829
272 wide_300_w2:48 s156 4455.68849631
273 wide_300_w2:116 s157 1.89573433082
274 wide_300_w2:114 wide_300_w2:117 3.00359337066
275 wide_300_w2:96 s158 7.80012023252
276 wide_300_w2:103 s159 6.2549754955
277 wide_300_w2:63 s160 2257.12584535
278 in s161 4175.25606543
279 wide_300_w2:108 s162 9947.8125841
280 wide_300_w2:104 s163 7575.98273042
281 in s164 5.62246287263
282 in s165 7847.17188533
283 wide_300_w2:13 s166 5.60983838572
284 wide_300_w2:60 s167 1318.88051079
285 in s168 12397.9408744
286 wide_300_w2:51 s169 11635.8939669
287 wide_300_w2:117 s170 9.49926116444
288 in s171 562.910801986
289 wide_300_w2:91 s172 320.775031033
290 wide_300_w2:23 s173 2452.54382727
291 in s174 496.078552856
292 in s175 3639.68141405
293 wide_300_w2:115 s176 586.46131137
294 wide_300_w2:113 s177 199.685814136
295 wide_300_w2:112 s178 32.2578658626
296 wide_300_w2:105 s179 4122.52589462
297 in s180 5781.84831319
298 wide_300_w2:92 s181 116.177132249
299 wide_300_w2:100 s182 1880.59716459
*END
