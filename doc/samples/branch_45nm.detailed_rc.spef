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

// detailed SPEF (RC, inductance left out) of tree branch at 45 nm, 64 pi sections per piece
// coupling capacitance 2Cc to the two neighbours is written to ground, as the model counts it with quiet neighbours

*D_NET branch 19.4604791
*CONN
*I drv:Y O
*I load_east_end:A I
*I load_west_end:A I
*CAP
1 drv:Y 0.0720165755
2 branch:1 0.144033151
3 branch:2 0.144033151
4 branch:3 0.144033151
5 branch:4 0.144033151
6 branch:5 0.144033151
7 branch:6 0.144033151
8 branch:7 0.144033151
9 branch:8 0.144033151
10 branch:9 0.144033151
11 branch:10 0.144033151
12 branch:11 0.144033151
13 branch:12 0.144033151
14 branch:13 0.144033151
15 branch:14 0.144033151
16 branch:15 0.144033151
17 branch:16 0.144033151
18 branch:17 0.144033151
19 branch:18 0.144033151
20 branch:19 0.144033151
21 branch:20 0.144033151
22 branch:21 0.144033151
23 branch:22 0.144033151
24 branch:23 0.144033151
25 branch:24 0.144033151
26 branch:25 0.144033151
27 branch:26 0.144033151
28 branch:27 0.144033151
29 branch:28 0.144033151
30 branch:29 0.144033151
31 branch:30 0.144033151
32 branch:31 0.144033151
33 branch:32 0.144033151
34 branch:33 0.144033151
35 branch:34 0.144033151
36 branch:35 0.144033151
37 branch:36 0.144033151
38 branch:37 0.144033151
39 branch:38 0.144033151
40 branch:39 0.144033151
41 branch:40 0.144033151
42 branch:41 0.144033151
43 branch:42 0.144033151
44 branch:43 0.144033151
45 branch:44 0.144033151
46 branch:45 0.144033151
47 branch:46 0.144033151
48 branch:47 0.144033151
49 branch:48 0.144033151
50 branch:49 0.144033151
51 branch:50 0.144033151
52 branch:51 0.144033151
53 branch:52 0.144033151
54 branch:53 0.144033151
55 branch:54 0.144033151
56 branch:55 0.144033151
57 branch:56 0.144033151
58 branch:57 0.144033151
59 branch:58 0.144033151
60 branch:59 0.144033151
61 branch:60 0.144033151
62 branch:61 0.144033151
63 branch:62 0.144033151
64 branch:63 0.144033151
65 branch:64 0.152034993
66 branch:65 0.0960221006
67 branch:66 0.0960221006
68 branch:67 0.0960221006
69 branch:68 0.0960221006
70 branch:69 0.0960221006
71 branch:70 0.0960221006
72 branch:71 0.0960221006
73 branch:72 0.0960221006
74 branch:73 0.0960221006
75 branch:74 0.0960221006
76 branch:75 0.0960221006
77 branch:76 0.0960221006
78 branch:77 0.0960221006
79 branch:78 0.0960221006
80 branch:79 0.0960221006
81 branch:80 0.0960221006
82 branch:81 0.0960221006
83 branch:82 0.0960221006
84 branch:83 0.0960221006
85 branch:84 0.0960221006
86 branch:85 0.0960221006
87 branch:86 0.0960221006
88 branch:87 0.0960221006
89 branch:88 0.0960221006
90 branch:89 0.0960221006
91 branch:90 0.0960221006
92 branch:91 0.0960221006
93 branch:92 0.0960221006
94 branch:93 0.0960221006
95 branch:94 0.0960221006
96 branch:95 0.0960221006
97 branch:96 0.0960221006
98 branch:97 0.0960221006
99 branch:98 0.0960221006
100 branch:99 0.0960221006
101 branch:100 0.0960221006
102 branch:101 0.0960221006
103 branch:102 0.0960221006
104 branch:103 0.0960221006
105 branch:104 0.0960221006
106 branch:105 0.0960221006
107 branch:106 0.0960221006
108 branch:107 0.0960221006
109 branch:108 0.0960221006
110 branch:109 0.0960221006
111 branch:110 0.0960221006
112 branch:111 0.0960221006
113 branch:112 0.0960221006
114 branch:113 0.0960221006
115 branch:114 0.0960221006
116 branch:115 0.0960221006
117 branch:116 0.0960221006
118 branch:117 0.0960221006
119 branch:118 0.0960221006
120 branch:119 0.0960221006
121 branch:120 0.0960221006
122 branch:121 0.0960221006
123 branch:122 0.0960221006
124 branch:123 0.0960221006
125 branch:124 0.0960221006
126 branch:125 0.0960221006
127 branch:126 0.0960221006
128 branch:127 0.0960221006
129 load_east_end:A 0.0480110503
130 branch:128 0.0640147338
131 branch:129 0.0640147338
132 branch:130 0.0640147338
133 branch:131 0.0640147338
134 branch:132 0.0640147338
135 branch:133 0.0640147338
136 branch:134 0.0640147338
137 branch:135 0.0640147338
138 branch:136 0.0640147338
139 branch:137 0.0640147338
140 branch:138 0.0640147338
141 branch:139 0.0640147338
142 branch:140 0.0640147338
143 branch:141 0.0640147338
144 branch:142 0.0640147338
145 branch:143 0.0640147338
146 branch:144 0.0640147338
147 branch:145 0.0640147338
148 branch:146 0.0640147338
149 branch:147 0.0640147338
150 branch:148 0.0640147338
151 branch:149 0.0640147338
152 branch:150 0.0640147338
153 branch:151 0.0640147338
154 branch:152 0.0640147338
155 branch:153 0.0640147338
156 branch:154 0.0640147338
157 branch:155 0.0640147338
158 branch:156 0.0640147338
159 branch:157 0.0640147338
160 branch:158 0.0640147338
161 branch:159 0.0640147338
162 branch:160 0.0640147338
163 branch:161 0.0640147338
164 branch:162 0.0640147338
165 branch:163 0.0640147338
166 branch:164 0.0640147338
167 branch:165 0.0640147338
168 branch:166 0.0640147338
169 branch:167 0.0640147338
170 branch:168 0.0640147338
171 branch:169 0.0640147338
172 branch:170 0.0640147338
173 branch:171 0.0640147338
174 branch:172 0.0640147338
175 branch:173 0.0640147338
176 branch:174 0.0640147338
177 branch:175 0.0640147338
178 branch:176 0.0640147338
179 branch:177 0.0640147338
180 branch:178 0.0640147338
181 branch:179 0.0640147338
182 branch:180 0.0640147338
183 branch:181 0.0640147338
184 branch:182 0.0640147338
185 branch:183 0.0640147338
186 branch:184 0.0640147338
187 branch:185 0.0640147338
188 branch:186 0.0640147338
189 branch:187 0.0640147338
190 branch:188 0.0640147338
191 branch:189 0.0640147338
192 branch:190 0.0640147338
193 load_west_end:A 0.0320073669
*RES
1 drv:Y branch:1 0.00199331276
2 branch:1 branch:2 0.00199331276
3 branch:2 branch:3 0.00199331276
4 branch:3 branch:4 0.00199331276
5 branch:4 branch:5 0.00199331276
6 branch:5 branch:6 0.00199331276
7 branch:6 branch:7 0.00199331276
8 branch:7 branch:8 0.00199331276
9 branch:8 branch:9 0.00199331276
10 branch:9 branch:10 0.00199331276
11 branch:10 branch:11 0.00199331276
12 branch:11 branch:12 0.00199331276
13 branch:12 branch:13 0.00199331276
14 branch:13 branch:14 0.00199331276
15 branch:14 branch:15 0.00199331276
16 branch:15 branch:16 0.00199331276
17 branch:16 branch:17 0.00199331276
18 branch:17 branch:18 0.00199331276
19 branch:18 branch:19 0.00199331276
20 branch:19 branch:20 0.00199331276
21 branch:20 branch:21 0.00199331276
22 branch:21 branch:22 0.00199331276
23 branch:22 branch:23 0.00199331276
24 branch:23 branch:24 0.00199331276
25 branch:24 branch:25 0.00199331276
26 branch:25 branch:26 0.00199331276
27 branch:26 branch:27 0.00199331276
28 branch:27 branch:28 0.00199331276
29 branch:28 branch:29 0.00199331276
30 branch:29 branch:30 0.00199331276
31 branch:30 branch:31 0.00199331276
32 branch:31 branch:32 0.00199331276
33 branch:32 branch:33 0.00199331276
34 branch:33 branch:34 0.00199331276
35 branch:34 branch:35 0.00199331276
36 branch:35 branch:36 0.00199331276
37 branch:36 branch:37 0.00199331276
38 branch:37 branch:38 0.00199331276
39 branch:38 branch:39 0.00199331276
40 branch:39 branch:40 0.00199331276
41 branch:40 branch:41 0.00199331276
42 branch:41 branch:42 0.00199331276
43 branch:42 branch:43 0.00199331276
44 branch:43 branch:44 0.00199331276
45 branch:44 branch:45 0.00199331276
46 branch:45 branch:46 0.00199331276
47 branch:46 branch:47 0.00199331276
48 branch:47 branch:48 0.00199331276
49 branch:48 branch:49 0.00199331276
50 branch:49 branch:50 0.00199331276
51 branch:50 branch:51 0.00199331276
52 branch:51 branch:52 0.00199331276
53 branch:52 branch:53 0.00199331276
54 branch:53 branch:54 0.00199331276
55 branch:54 branch:55 0.00199331276
56 branch:55 branch:56 0.00199331276
57 branch:56 branch:57 0.00199331276
58 branch:57 branch:58 0.00199331276
59 branch:58 branch:59 0.00199331276
60 branch:59 branch:60 0.00199331276
61 branch:60 branch:61 0.00199331276
62 branch:61 branch:62 0.00199331276
63 branch:62 branch:63 0.00199331276
64 branch:63 branch:64 0.00199331276
65 branch:64 branch:65 0.00132887517
66 branch:65 branch:66 0.00132887517
67 branch:66 branch:67 0.00132887517
68 branch:67 branch:68 0.00132887517
69 branch:68 branch:69 0.00132887517
70 branch:69 branch:70 0.00132887517
71 branch:70 branch:71 0.00132887517
72 branch:71 branch:72 0.00132887517
73 branch:72 branch:73 0.00132887517
74 branch:73 branch:74 0.00132887517
75 branch:74 branch:75 0.00132887517
76 branch:75 branch:76 0.00132887517
77 branch:76 branch:77 0.00132887517
78 branch:77 branch:78 0.00132887517
79 branch:78 branch:79 0.00132887517
80 branch:79 branch:80 0.00132887517
81 branch:80 branch:81 0.00132887517
82 branch:81 branch:82 0.00132887517
83 branch:82 branch:83 0.00132887517
84 branch:83 branch:84 0.00132887517
85 branch:84 branch:85 0.00132887517
86 branch:85 branch:86 0.00132887517
87 branch:86 branch:87 0.00132887517
88 branch:87 branch:88 0.00132887517
89 branch:88 branch:89 0.00132887517
90 branch:89 branch:90 0.00132887517
91 branch:90 branch:91 0.00132887517
92 branch:91 branch:92 0.00132887517
93 branch:92 branch:93 0.00132887517
94 branch:93 branch:94 0.00132887517
95 branch:94 branch:95 0.00132887517
96 branch:95 branch:96 0.00132887517
97 branch:96 branch:97 0.00132887517
98 branch:97 branch:98 0.00132887517
99 branch:98 branch:99 0.00132887517
100 branch:99 branch:100 0.00132887517
101 branch:100 branch:101 0.00132887517
102 branch:101 branch:102 0.00132887517
103 branch:102 branch:103 0.00132887517
104 branch:103 branch:104 0.00132887517
105 branch:104 branch:105 0.00132887517
106 branch:105 branch:106 0.00132887517
107 branch:106 branch:107 0.00132887517
108 branch:107 branch:108 0.00132887517
109 branch:108 branch:109 0.00132887517
110 branch:109 branch:110 0.00132887517
111 branch:110 branch:111 0.00132887517
112 branch:111 branch:112 0.00132887517
113 branch:112 branch:113 0.00132887517
114 branch:113 branch:114 0.00132887517
115 branch:114 branch:115 0.00132887517
116 branch:115 branch:116 0.00132887517
117 branch:116 branch:117 0.00132887517
118 branch:117 branch:118 0.00132887517
119 branch:118 branch:119 0.00132887517
120 branch:119 branch:120 0.00132887517
121 branch:120 branch:121 0.00132887517
122 branch:121 branch:122 0.00132887517
123 branch:122 branch:123 0.00132887517
124 branch:123 branch:124 0.00132887517
125 branch:124 branch:125 0.00132887517
126 branch:125 branch:126 0.00132887517
127 branch:126 branch:127 0.00132887517
128 branch:127 load_east_end:A 0.00132887517
129 branch:64 branch:128 0.000885916781
130 branch:128 branch:129 0.000885916781
131 branch:129 branch:130 0.000885916781
132 branch:130 branch:131 0.000885916781
133 branch:131 branch:132 0.000885916781
134 branch:132 branch:133 0.000885916781
135 branch:133 branch:134 0.000885916781
136 branch:134 branch:135 0.000885916781
137 branch:135 branch:136 0.000885916781
138 branch:136 branch:137 0.000885916781
139 branch:137 branch:138 0.000885916781
140 branch:138 branch:139 0.000885916781
141 branch:139 branch:140 0.000885916781
142 branch:140 branch:141 0.000885916781
143 branch:141 branch:142 0.000885916781
144 branch:142 branch:143 0.000885916781
145 branch:143 branch:144 0.000885916781
146 branch:144 branch:145 0.000885916781
147 branch:145 branch:146 0.000885916781
148 branch:146 branch:147 0.000885916781
149 branch:147 branch:148 0.000885916781
150 branch:148 branch:149 0.000885916781
151 branch:149 branch:150 0.000885916781
152 branch:150 branch:151 0.000885916781
153 branch:151 branch:152 0.000885916781
154 branch:152 branch:153 0.000885916781
155 branch:153 branch:154 0.000885916781
156 branch:154 branch:155 0.000885916781
157 branch:155 branch:156 0.000885916781
158 branch:156 branch:157 0.000885916781
159 branch:157 branch:158 0.000885916781
160 branch:158 branch:159 0.000885916781
161 branch:159 branch:160 0.000885916781
162 branch:160 branch:161 0.000885916781
163 branch:161 branch:162 0.000885916781
164 branch:162 branch:163 0.000885916781
165 branch:163 branch:164 0.000885916781
166 branch:164 branch:165 0.000885916781
167 branch:165 branch:166 0.000885916781
168 branch:166 branch:167 0.000885916781
169 branch:167 branch:168 0.000885916781
170 branch:168 branch:169 0.000885916781
171 branch:169 branch:170 0.000885916781
172 branch:170 branch:171 0.000885916781
173 branch:171 branch:172 0.000885916781
174 branch:172 branch:173 0.000885916781
175 branch:173 branch:174 0.000885916781
176 branch:174 branch:175 0.000885916781
177 branch:175 branch:176 0.000885916781
178 branch:176 branch:177 0.000885916781
179 branch:177 branch:178 0.000885916781
180 branch:178 branch:179 0.000885916781
181 branch:179 branch:180 0.000885916781
182 branch:180 branch:181 0.000885916781
183 branch:181 branch:182 0.000885916781
184 branch:182 branch:183 0.000885916781
185 branch:183 branch:184 0.000885916781
186 branch:184 branch:185 0.000885916781
187 branch:185 branch:186 0.000885916781
188 branch:186 branch:187 0.000885916781
189 branch:187 branch:188 0.000885916781
190 branch:188 branch:189 0.000885916781
191 branch:189 branch:190 0.000885916781
192 branch:190 load_west_end:A 0.000885916781
*END
