*SPEF "IEEE 1481-1998"
*DESIGN "branch_45nm"
*DATE "2026-12-20 12:27:51 UTC"
*VENDOR "jiffy-wire"
*PROGRAM "jiffy-wire write branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R --corner tt_0p70v_25c"
*VERSION "0.1.0 at commit 13a979f"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// detailed SPEF (RLC) of tree branch at 45 nm, 64 pi sections per piece
// coupling capacitance 2Cc to the two neighbours is written to ground, as the model counts it with quiet neighbours

*D_NET branch 19.4604791
*CONN
*I drv:Y O
*I load_east_end:A I
*I load_west_end:A I
*CAP
1 drv:Y 0.0720165755
2 branch:1 0.144033151
3 branch:3 0.144033151
4 branch:5 0.144033151
5 branch:7 0.144033151
6 branch:9 0.144033151
7 branch:11 0.144033151
8 branch:13 0.144033151
9 branch:15 0.144033151
10 branch:17 0.144033151
11 branch:19 0.144033151
12 branch:21 0.144033151
13 branch:23 0.144033151
14 branch:25 0.144033151
15 branch:27 0.144033151
16 branch:29 0.144033151
17 branch:31 0.144033151
18 branch:33 0.144033151
19 branch:35 0.144033151
20 branch:37 0.144033151
21 branch:39 0.144033151
22 branch:41 0.144033151
23 branch:43 0.144033151
24 branch:45 0.144033151
25 branch:47 0.144033151
26 branch:49 0.144033151
27 branch:51 0.144033151
28 branch:53 0.144033151
29 branch:55 0.144033151
30 branch:57 0.144033151
31 branch:59 0.144033151
32 branch:61 0.144033151
33 branch:63 0.144033151
34 branch:65 0.144033151
35 branch:67 0.144033151
36 branch:69 0.144033151
37 branch:71 0.144033151
38 branch:73 0.144033151
39 branch:75 0.144033151
40 branch:77 0.144033151
41 branch:79 0.144033151
42 branch:81 0.144033151
43 branch:83 0.144033151
44 branch:85 0.144033151
45 branch:87 0.144033151
46 branch:89 0.144033151
47 branch:91 0.144033151
48 branch:93 0.144033151
49 branch:95 0.144033151
50 branch:97 0.144033151
51 branch:99 0.144033151
52 branch:101 0.144033151
53 branch:103 0.144033151
54 branch:105 0.144033151
55 branch:107 0.144033151
56 branch:109 0.144033151
57 branch:111 0.144033151
58 branch:113 0.144033151
59 branch:115 0.144033151
60 branch:117 0.144033151
61 branch:119 0.144033151
62 branch:121 0.144033151
63 branch:123 0.144033151
64 branch:125 0.144033151
65 branch:127 0.152034993
66 branch:129 0.0960221006
67 branch:131 0.0960221006
68 branch:133 0.0960221006
69 branch:135 0.0960221006
70 branch:137 0.0960221006
71 branch:139 0.0960221006
72 branch:141 0.0960221006
73 branch:143 0.0960221006
74 branch:145 0.0960221006
75 branch:147 0.0960221006
76 branch:149 0.0960221006
77 branch:151 0.0960221006
78 branch:153 0.0960221006
79 branch:155 0.0960221006
80 branch:157 0.0960221006
81 branch:159 0.0960221006
82 branch:161 0.0960221006
83 branch:163 0.0960221006
84 branch:165 0.0960221006
85 branch:167 0.0960221006
86 branch:169 0.0960221006
87 branch:171 0.0960221006
88 branch:173 0.0960221006
89 branch:175 0.0960221006
90 branch:177 0.0960221006
91 branch:179 0.0960221006
92 branch:181 0.0960221006
93 branch:183 0.0960221006
94 branch:185 0.0960221006
95 branch:187 0.0960221006
96 branch:189 0.0960221006
97 branch:191 0.0960221006
98 branch:193 0.0960221006
99 branch:195 0.0960221006
100 branch:197 0.0960221006
101 branch:199 0.0960221006
102 branch:201 0.0960221006
103 branch:203 0.0960221006
104 branch:205 0.0960221006
105 branch:207 0.0960221006
106 branch:209 0.0960221006
107 branch:211 0.0960221006
108 branch:213 0.0960221006
109 branch:215 0.0960221006
110 branch:217 0.0960221006
111 branch:219 0.0960221006
112 branch:221 0.0960221006
113 branch:223 0.0960221006
114 branch:225 0.0960221006
115 branch:227 0.0960221006
116 branch:229 0.0960221006
117 branch:231 0.0960221006
118 branch:233 0.0960221006
119 branch:235 0.0960221006
120 branch:237 0.0960221006
121 branch:239 0.0960221006
122 branch:241 0.0960221006
123 branch:243 0.0960221006
124 branch:245 0.0960221006
125 branch:247 0.0960221006
126 branch:249 0.0960221006
127 branch:251 0.0960221006
128 branch:253 0.0960221006
129 load_east_end:A 0.0480110503
130 branch:256 0.0640147338
131 branch:258 0.0640147338
132 branch:260 0.0640147338
133 branch:262 0.0640147338
134 branch:264 0.0640147338
135 branch:266 0.0640147338
136 branch:268 0.0640147338
137 branch:270 0.0640147338
138 branch:272 0.0640147338
139 branch:274 0.0640147338
140 branch:276 0.0640147338
141 branch:278 0.0640147338
142 branch:280 0.0640147338
143 branch:282 0.0640147338
144 branch:284 0.0640147338
145 branch:286 0.0640147338
146 branch:288 0.0640147338
147 branch:290 0.0640147338
148 branch:292 0.0640147338
149 branch:294 0.0640147338
150 branch:296 0.0640147338
151 branch:298 0.0640147338
152 branch:300 0.0640147338
153 branch:302 0.0640147338
154 branch:304 0.0640147338
155 branch:306 0.0640147338
156 branch:308 0.0640147338
157 branch:310 0.0640147338
158 branch:312 0.0640147338
159 branch:314 0.0640147338
160 branch:316 0.0640147338
161 branch:318 0.0640147338
162 branch:320 0.0640147338
163 branch:322 0.0640147338
164 branch:324 0.0640147338
165 branch:326 0.0640147338
166 branch:328 0.0640147338
167 branch:330 0.0640147338
168 branch:332 0.0640147338
169 branch:334 0.0640147338
170 branch:336 0.0640147338
171 branch:338 0.0640147338
172 branch:340 0.0640147338
173 branch:342 0.0640147338
174 branch:344 0.0640147338
175 branch:346 0.0640147338
176 branch:348 0.0640147338
177 branch:350 0.0640147338
178 branch:352 0.0640147338
179 branch:354 0.0640147338
180 branch:356 0.0640147338
181 branch:358 0.0640147338
182 branch:360 0.0640147338
183 branch:362 0.0640147338
184 branch:364 0.0640147338
185 branch:366 0.0640147338
186 branch:368 0.0640147338
187 branch:370 0.0640147338
188 branch:372 0.0640147338
189 branch:374 0.0640147338
190 branch:376 0.0640147338
191 branch:378 0.0640147338
192 branch:380 0.0640147338
193 load_west_end:A 0.0320073669
*RES
1 drv:Y branch:2 0.00199331276
2 branch:1 branch:4 0.00199331276
3 branch:3 branch:6 0.00199331276
4 branch:5 branch:8 0.00199331276
5 branch:7 branch:10 0.00199331276
6 branch:9 branch:12 0.00199331276
7 branch:11 branch:14 0.00199331276
8 branch:13 branch:16 0.00199331276
9 branch:15 branch:18 0.00199331276
10 branch:17 branch:20 0.00199331276
11 branch:19 branch:22 0.00199331276
12 branch:21 branch:24 0.00199331276
13 branch:23 branch:26 0.00199331276
14 branch:25 branch:28 0.00199331276
15 branch:27 branch:30 0.00199331276
16 branch:29 branch:32 0.00199331276
17 branch:31 branch:34 0.00199331276
18 branch:33 branch:36 0.00199331276
19 branch:35 branch:38 0.00199331276
20 branch:37 branch:40 0.00199331276
21 branch:39 branch:42 0.00199331276
22 branch:41 branch:44 0.00199331276
23 branch:43 branch:46 0.00199331276
24 branch:45 branch:48 0.00199331276
25 branch:47 branch:50 0.00199331276
26 branch:49 branch:52 0.00199331276
27 branch:51 branch:54 0.00199331276
28 branch:53 branch:56 0.00199331276
29 branch:55 branch:58 0.00199331276
30 branch:57 branch:60 0.00199331276
31 branch:59 branch:62 0.00199331276
32 branch:61 branch:64 0.00199331276
33 branch:63 branch:66 0.00199331276
34 branch:65 branch:68 0.00199331276
35 branch:67 branch:70 0.00199331276
36 branch:69 branch:72 0.00199331276
37 branch:71 branch:74 0.00199331276
38 branch:73 branch:76 0.00199331276
39 branch:75 branch:78 0.00199331276
40 branch:77 branch:80 0.00199331276
41 branch:79 branch:82 0.00199331276
42 branch:81 branch:84 0.00199331276
43 branch:83 branch:86 0.00199331276
44 branch:85 branch:88 0.00199331276
45 branch:87 branch:90 0.00199331276
46 branch:89 branch:92 0.00199331276
47 branch:91 branch:94 0.00199331276
48 branch:93 branch:96 0.00199331276
49 branch:95 branch:98 0.00199331276
50 branch:97 branch:100 0.00199331276
51 branch:99 branch:102 0.00199331276
52 branch:101 branch:104 0.00199331276
53 branch:103 branch:106 0.00199331276
54 branch:105 branch:108 0.00199331276
55 branch:107 branch:110 0.00199331276
56 branch:109 branch:112 0.00199331276
57 branch:111 branch:114 0.00199331276
58 branch:113 branch:116 0.00199331276
59 branch:115 branch:118 0.00199331276
60 branch:117 branch:120 0.00199331276
61 branch:119 branch:122 0.00199331276
62 branch:121 branch:124 0.00199331276
63 branch:123 branch:126 0.00199331276
64 branch:125 branch:128 0.00199331276
65 branch:127 branch:130 0.00132887517
66 branch:129 branch:132 0.00132887517
67 branch:131 branch:134 0.00132887517
68 branch:133 branch:136 0.00132887517
69 branch:135 branch:138 0.00132887517
70 branch:137 branch:140 0.00132887517
71 branch:139 branch:142 0.00132887517
72 branch:141 branch:144 0.00132887517
73 branch:143 branch:146 0.00132887517
74 branch:145 branch:148 0.00132887517
75 branch:147 branch:150 0.00132887517
76 branch:149 branch:152 0.00132887517
77 branch:151 branch:154 0.00132887517
78 branch:153 branch:156 0.00132887517
79 branch:155 branch:158 0.00132887517
80 branch:157 branch:160 0.00132887517
81 branch:159 branch:162 0.00132887517
82 branch:161 branch:164 0.00132887517
83 branch:163 branch:166 0.00132887517
84 branch:165 branch:168 0.00132887517
85 branch:167 branch:170 0.00132887517
86 branch:169 branch:172 0.00132887517
87 branch:171 branch:174 0.00132887517
88 branch:173 branch:176 0.00132887517
89 branch:175 branch:178 0.00132887517
90 branch:177 branch:180 0.00132887517
91 branch:179 branch:182 0.00132887517
92 branch:181 branch:184 0.00132887517
93 branch:183 branch:186 0.00132887517
94 branch:185 branch:188 0.00132887517
95 branch:187 branch:190 0.00132887517
96 branch:189 branch:192 0.00132887517
97 branch:191 branch:194 0.00132887517
98 branch:193 branch:196 0.00132887517
99 branch:195 branch:198 0.00132887517
100 branch:197 branch:200 0.00132887517
101 branch:199 branch:202 0.00132887517
102 branch:201 branch:204 0.00132887517
103 branch:203 branch:206 0.00132887517
104 branch:205 branch:208 0.00132887517
105 branch:207 branch:210 0.00132887517
106 branch:209 branch:212 0.00132887517
107 branch:211 branch:214 0.00132887517
108 branch:213 branch:216 0.00132887517
109 branch:215 branch:218 0.00132887517
110 branch:217 branch:220 0.00132887517
111 branch:219 branch:222 0.00132887517
112 branch:221 branch:224 0.00132887517
113 branch:223 branch:226 0.00132887517
114 branch:225 branch:228 0.00132887517
115 branch:227 branch:230 0.00132887517
116 branch:229 branch:232 0.00132887517
117 branch:231 branch:234 0.00132887517
118 branch:233 branch:236 0.00132887517
119 branch:235 branch:238 0.00132887517
120 branch:237 branch:240 0.00132887517
121 branch:239 branch:242 0.00132887517
122 branch:241 branch:244 0.00132887517
123 branch:243 branch:246 0.00132887517
124 branch:245 branch:248 0.00132887517
125 branch:247 branch:250 0.00132887517
126 branch:249 branch:252 0.00132887517
127 branch:251 branch:254 0.00132887517
128 branch:253 branch:255 0.00132887517
129 branch:127 branch:257 0.000885916781
130 branch:256 branch:259 0.000885916781
131 branch:258 branch:261 0.000885916781
132 branch:260 branch:263 0.000885916781
133 branch:262 branch:265 0.000885916781
134 branch:264 branch:267 0.000885916781
135 branch:266 branch:269 0.000885916781
136 branch:268 branch:271 0.000885916781
137 branch:270 branch:273 0.000885916781
138 branch:272 branch:275 0.000885916781
139 branch:274 branch:277 0.000885916781
140 branch:276 branch:279 0.000885916781
141 branch:278 branch:281 0.000885916781
142 branch:280 branch:283 0.000885916781
143 branch:282 branch:285 0.000885916781
144 branch:284 branch:287 0.000885916781
145 branch:286 branch:289 0.000885916781
146 branch:288 branch:291 0.000885916781
147 branch:290 branch:293 0.000885916781
148 branch:292 branch:295 0.000885916781
149 branch:294 branch:297 0.000885916781
150 branch:296 branch:299 0.000885916781
151 branch:298 branch:301 0.000885916781
152 branch:300 branch:303 0.000885916781
153 branch:302 branch:305 0.000885916781
154 branch:304 branch:307 0.000885916781
155 branch:306 branch:309 0.000885916781
156 branch:308 branch:311 0.000885916781
157 branch:310 branch:313 0.000885916781
158 branch:312 branch:315 0.000885916781
159 branch:314 branch:317 0.000885916781
160 branch:316 branch:319 0.000885916781
161 branch:318 branch:321 0.000885916781
162 branch:320 branch:323 0.000885916781
163 branch:322 branch:325 0.000885916781
164 branch:324 branch:327 0.000885916781
165 branch:326 branch:329 0.000885916781
166 branch:328 branch:331 0.000885916781
167 branch:330 branch:333 0.000885916781
168 branch:332 branch:335 0.000885916781
169 branch:334 branch:337 0.000885916781
170 branch:336 branch:339 0.000885916781
171 branch:338 branch:341 0.000885916781
172 branch:340 branch:343 0.000885916781
173 branch:342 branch:345 0.000885916781
174 branch:344 branch:347 0.000885916781
175 branch:346 branch:349 0.000885916781
176 branch:348 branch:351 0.000885916781
177 branch:350 branch:353 0.000885916781
178 branch:352 branch:355 0.000885916781
179 branch:354 branch:357 0.000885916781
180 branch:356 branch:359 0.000885916781
181 branch:358 branch:361 0.000885916781
182 branch:360 branch:363 0.000885916781
183 branch:362 branch:365 0.000885916781
184 branch:364 branch:367 0.000885916781
185 branch:366 branch:369 0.000885916781
186 branch:368 branch:371 0.000885916781
187 branch:370 branch:373 0.000885916781
188 branch:372 branch:375 0.000885916781
189 branch:374 branch:377 0.000885916781
190 branch:376 branch:379 0.000885916781
191 branch:378 branch:381 0.000885916781
192 branch:380 branch:382 0.000885916781
*INDUC
1 branch:2 branch:1 2.65312638e-12
2 branch:4 branch:3 2.65312638e-12
3 branch:6 branch:5 2.65312638e-12
4 branch:8 branch:7 2.65312638e-12
5 branch:10 branch:9 2.65312638e-12
6 branch:12 branch:11 2.65312638e-12
7 branch:14 branch:13 2.65312638e-12
8 branch:16 branch:15 2.65312638e-12
9 branch:18 branch:17 2.65312638e-12
10 branch:20 branch:19 2.65312638e-12
11 branch:22 branch:21 2.65312638e-12
12 branch:24 branch:23 2.65312638e-12
13 branch:26 branch:25 2.65312638e-12
14 branch:28 branch:27 2.65312638e-12
15 branch:30 branch:29 2.65312638e-12
16 branch:32 branch:31 2.65312638e-12
17 branch:34 branch:33 2.65312638e-12
18 branch:36 branch:35 2.65312638e-12
19 branch:38 branch:37 2.65312638e-12
20 branch:40 branch:39 2.65312638e-12
21 branch:42 branch:41 2.65312638e-12
22 branch:44 branch:43 2.65312638e-12
23 branch:46 branch:45 2.65312638e-12
24 branch:48 branch:47 2.65312638e-12
25 branch:50 branch:49 2.65312638e-12
26 branch:52 branch:51 2.65312638e-12
27 branch:54 branch:53 2.65312638e-12
28 branch:56 branch:55 2.65312638e-12
29 branch:58 branch:57 2.65312638e-12
30 branch:60 branch:59 2.65312638e-12
31 branch:62 branch:61 2.65312638e-12
32 branch:64 branch:63 2.65312638e-12
33 branch:66 branch:65 2.65312638e-12
34 branch:68 branch:67 2.65312638e-12
35 branch:70 branch:69 2.65312638e-12
36 branch:72 branch:71 2.65312638e-12
37 branch:74 branch:73 2.65312638e-12
38 branch:76 branch:75 2.65312638e-12
39 branch:78 branch:77 2.65312638e-12
40 branch:80 branch:79 2.65312638e-12
41 branch:82 branch:81 2.65312638e-12
42 branch:84 branch:83 2.65312638e-12
43 branch:86 branch:85 2.65312638e-12
44 branch:88 branch:87 2.65312638e-12
45 branch:90 branch:89 2.65312638e-12
46 branch:92 branch:91 2.65312638e-12
47 branch:94 branch:93 2.65312638e-12
48 branch:96 branch:95 2.65312638e-12
49 branch:98 branch:97 2.65312638e-12
50 branch:100 branch:99 2.65312638e-12
51 branch:102 branch:101 2.65312638e-12
52 branch:104 branch:103 2.65312638e-12
53 branch:106 branch:105 2.65312638e-12
54 branch:108 branch:107 2.65312638e-12
55 branch:110 branch:109 2.65312638e-12
56 branch:112 branch:111 2.65312638e-12
57 branch:114 branch:113 2.65312638e-12
58 branch:116 branch:115 2.65312638e-12
59 branch:118 branch:117 2.65312638e-12
60 branch:120 branch:119 2.65312638e-12
61 branch:122 branch:121 2.65312638e-12
62 branch:124 branch:123 2.65312638e-12
63 branch:126 branch:125 2.65312638e-12
64 branch:128 branch:127 2.65312638e-12
65 branch:130 branch:129 1.65490791e-12
66 branch:132 branch:131 1.65490791e-12
67 branch:134 branch:133 1.65490791e-12
68 branch:136 branch:135 1.65490791e-12
69 branch:138 branch:137 1.65490791e-12
70 branch:140 branch:139 1.65490791e-12
71 branch:142 branch:141 1.65490791e-12
72 branch:144 branch:143 1.65490791e-12
73 branch:146 branch:145 1.65490791e-12
74 branch:148 branch:147 1.65490791e-12
75 branch:150 branch:149 1.65490791e-12
76 branch:152 branch:151 1.65490791e-12
77 branch:154 branch:153 1.65490791e-12
78 branch:156 branch:155 1.65490791e-12
79 branch:158 branch:157 1.65490791e-12
80 branch:160 branch:159 1.65490791e-12
81 branch:162 branch:161 1.65490791e-12
82 branch:164 branch:163 1.65490791e-12
83 branch:166 branch:165 1.65490791e-12
84 branch:168 branch:167 1.65490791e-12
85 branch:170 branch:169 1.65490791e-12
86 branch:172 branch:171 1.65490791e-12
87 branch:174 branch:173 1.65490791e-12
88 branch:176 branch:175 1.65490791e-12
89 branch:178 branch:177 1.65490791e-12
90 branch:180 branch:179 1.65490791e-12
91 branch:182 branch:181 1.65490791e-12
92 branch:184 branch:183 1.65490791e-12
93 branch:186 branch:185 1.65490791e-12
94 branch:188 branch:187 1.65490791e-12
95 branch:190 branch:189 1.65490791e-12
96 branch:192 branch:191 1.65490791e-12
97 branch:194 branch:193 1.65490791e-12
98 branch:196 branch:195 1.65490791e-12
99 branch:198 branch:197 1.65490791e-12
100 branch:200 branch:199 1.65490791e-12
101 branch:202 branch:201 1.65490791e-12
102 branch:204 branch:203 1.65490791e-12
103 branch:206 branch:205 1.65490791e-12
104 branch:208 branch:207 1.65490791e-12
105 branch:210 branch:209 1.65490791e-12
106 branch:212 branch:211 1.65490791e-12
107 branch:214 branch:213 1.65490791e-12
108 branch:216 branch:215 1.65490791e-12
109 branch:218 branch:217 1.65490791e-12
110 branch:220 branch:219 1.65490791e-12
111 branch:222 branch:221 1.65490791e-12
112 branch:224 branch:223 1.65490791e-12
113 branch:226 branch:225 1.65490791e-12
114 branch:228 branch:227 1.65490791e-12
115 branch:230 branch:229 1.65490791e-12
116 branch:232 branch:231 1.65490791e-12
117 branch:234 branch:233 1.65490791e-12
118 branch:236 branch:235 1.65490791e-12
119 branch:238 branch:237 1.65490791e-12
120 branch:240 branch:239 1.65490791e-12
121 branch:242 branch:241 1.65490791e-12
122 branch:244 branch:243 1.65490791e-12
123 branch:246 branch:245 1.65490791e-12
124 branch:248 branch:247 1.65490791e-12
125 branch:250 branch:249 1.65490791e-12
126 branch:252 branch:251 1.65490791e-12
127 branch:254 branch:253 1.65490791e-12
128 branch:255 load_east_end:A 1.65490791e-12
129 branch:257 branch:256 1.02744129e-12
130 branch:259 branch:258 1.02744129e-12
131 branch:261 branch:260 1.02744129e-12
132 branch:263 branch:262 1.02744129e-12
133 branch:265 branch:264 1.02744129e-12
134 branch:267 branch:266 1.02744129e-12
135 branch:269 branch:268 1.02744129e-12
136 branch:271 branch:270 1.02744129e-12
137 branch:273 branch:272 1.02744129e-12
138 branch:275 branch:274 1.02744129e-12
139 branch:277 branch:276 1.02744129e-12
140 branch:279 branch:278 1.02744129e-12
141 branch:281 branch:280 1.02744129e-12
142 branch:283 branch:282 1.02744129e-12
143 branch:285 branch:284 1.02744129e-12
144 branch:287 branch:286 1.02744129e-12
145 branch:289 branch:288 1.02744129e-12
146 branch:291 branch:290 1.02744129e-12
147 branch:293 branch:292 1.02744129e-12
148 branch:295 branch:294 1.02744129e-12
149 branch:297 branch:296 1.02744129e-12
150 branch:299 branch:298 1.02744129e-12
151 branch:301 branch:300 1.02744129e-12
152 branch:303 branch:302 1.02744129e-12
153 branch:305 branch:304 1.02744129e-12
154 branch:307 branch:306 1.02744129e-12
155 branch:309 branch:308 1.02744129e-12
156 branch:311 branch:310 1.02744129e-12
157 branch:313 branch:312 1.02744129e-12
158 branch:315 branch:314 1.02744129e-12
159 branch:317 branch:316 1.02744129e-12
160 branch:319 branch:318 1.02744129e-12
161 branch:321 branch:320 1.02744129e-12
162 branch:323 branch:322 1.02744129e-12
163 branch:325 branch:324 1.02744129e-12
164 branch:327 branch:326 1.02744129e-12
165 branch:329 branch:328 1.02744129e-12
166 branch:331 branch:330 1.02744129e-12
167 branch:333 branch:332 1.02744129e-12
168 branch:335 branch:334 1.02744129e-12
169 branch:337 branch:336 1.02744129e-12
170 branch:339 branch:338 1.02744129e-12
171 branch:341 branch:340 1.02744129e-12
172 branch:343 branch:342 1.02744129e-12
173 branch:345 branch:344 1.02744129e-12
174 branch:347 branch:346 1.02744129e-12
175 branch:349 branch:348 1.02744129e-12
176 branch:351 branch:350 1.02744129e-12
177 branch:353 branch:352 1.02744129e-12
178 branch:355 branch:354 1.02744129e-12
179 branch:357 branch:356 1.02744129e-12
180 branch:359 branch:358 1.02744129e-12
181 branch:361 branch:360 1.02744129e-12
182 branch:363 branch:362 1.02744129e-12
183 branch:365 branch:364 1.02744129e-12
184 branch:367 branch:366 1.02744129e-12
185 branch:369 branch:368 1.02744129e-12
186 branch:371 branch:370 1.02744129e-12
187 branch:373 branch:372 1.02744129e-12
188 branch:375 branch:374 1.02744129e-12
189 branch:377 branch:376 1.02744129e-12
190 branch:379 branch:378 1.02744129e-12
191 branch:381 branch:380 1.02744129e-12
192 branch:382 load_west_end:A 1.02744129e-12
*END
