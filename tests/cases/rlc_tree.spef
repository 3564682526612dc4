*SPEF "IEEE 1481-1998"
*DESIGN "rlc_tree"
*DATE "Wed Dec 16 00:00:00 2026"
*VENDOR "Wovel"
*PROGRAM "wovel gen_nets"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 rlc_tree
*2 drv
*3 s1
*4 s2
*5 s3

*D_NET *1 226.6692061
*CONN
*I *2:Y O
*I *3:A I
*I *4:A I
*I *5:A I
*CAP
1 *2:Y 0.43907504
2 *1:2 0.87815008
3 *1:4 0.87815008
4 *1:6 0.87815008
5 *1:8 0.87815008
6 *1:10 0.87815008
7 *1:12 0.87815008
8 *1:14 0.87815008
9 *1:16 0.87815008
10 *1:18 0.87815008
11 *1:20 0.87815008
12 *1:22 0.87815008
13 *1:24 0.87815008
14 *1:26 0.87815008
15 *1:28 0.87815008
16 *1:30 0.87815008
17 *1:32 0.87815008
18 *1:34 0.87815008
19 *1:36 0.87815008
20 *1:38 0.87815008
21 *1:40 0.87815008
22 *1:42 0.87815008
23 *1:44 0.87815008
24 *1:46 0.87815008
25 *1:48 0.87815008
26 *1:50 0.87815008
27 *1:52 0.87815008
28 *1:54 0.87815008
29 *1:56 0.87815008
30 *1:58 0.87815008
31 *1:60 0.87815008
32 *1:62 0.87815008
33 *1:64 0.87815008
34 *1:66 0.87815008
35 *1:68 0.87815008
36 *1:70 0.87815008
37 *1:72 0.87815008
38 *1:74 0.87815008
39 *1:76 0.87815008
40 *1:78 0.87815008
41 *1:80 0.87815008
42 *1:82 0.87815008
43 *1:84 0.87815008
44 *1:86 0.87815008
45 *1:88 0.87815008
46 *1:90 0.87815008
47 *1:92 0.87815008
48 *1:94 0.87815008
49 *1:96 0.87815008
50 *1:98 0.87815008
51 *1:100 0.87815008
52 *1:102 0.87815008
53 *1:104 0.87815008
54 *1:106 0.87815008
55 *1:108 0.87815008
56 *1:110 0.87815008
57 *1:112 0.87815008
58 *1:114 0.87815008
59 *1:116 0.87815008
60 *1:118 0.87815008
61 *1:120 0.87815008
62 *1:122 0.87815008
63 *1:124 0.87815008
64 *1:126 0.87815008
65 *1:128 0.87815008
66 *1:130 0.87815008
67 *1:132 0.87815008
68 *1:134 0.87815008
69 *1:136 0.87815008
70 *1:138 0.87815008
71 *1:140 0.87815008
72 *1:142 0.87815008
73 *1:144 0.87815008
74 *1:146 0.87815008
75 *1:148 0.87815008
76 *1:150 0.87815008
77 *1:152 0.87815008
78 *1:154 0.87815008
79 *1:156 0.87815008
80 *1:158 0.87815008
81 *1:160 0.87815008
82 *1:162 0.87815008
83 *1:164 0.87815008
84 *1:166 0.87815008
85 *1:168 0.87815008
86 *1:170 0.87815008
87 *1:172 0.87815008
88 *1:174 0.87815008
89 *1:176 0.87815008
90 *1:178 0.87815008
91 *1:180 0.87815008
92 *1:182 0.87815008
93 *1:184 0.87815008
94 *1:186 0.87815008
95 *1:188 0.87815008
96 *1:190 0.87815008
97 *1:192 0.87815008
98 *1:194 0.87815008
99 *1:196 0.87815008
100 *1:198 0.87815008
101 *1:200 0.43907504
102 *1:201 0.75876611
103 *1:202 0.75876611
104 *1:203 0.75876611
105 *1:204 0.75876611
106 *1:205 0.75876611
107 *1:206 0.75876611
108 *1:207 0.75876611
109 *1:208 0.75876611
110 *1:209 0.75876611
111 *1:210 0.75876611
112 *1:211 0.75876611
113 *1:212 0.75876611
114 *1:213 0.75876611
115 *1:214 0.75876611
116 *1:215 0.75876611
117 *1:216 0.75876611
118 *1:217 0.75876611
119 *1:218 0.75876611
120 *1:219 0.75876611
121 *1:220 0.75876611
122 *1:221 0.75876611
123 *1:222 0.75876611
124 *1:223 0.75876611
125 *1:224 0.75876611
126 *1:225 0.75876611
127 *1:226 0.75876611
128 *1:227 0.75876611
129 *1:228 0.75876611
130 *1:229 0.75876611
131 *1:230 0.75876611
132 *3:A 0.379383055
133 *1:231 0.75876611
134 *1:232 0.75876611
135 *1:233 0.75876611
136 *1:234 0.75876611
137 *1:235 0.75876611
138 *1:236 0.75876611
139 *1:237 0.75876611
140 *1:238 0.75876611
141 *1:239 0.75876611
142 *1:240 0.75876611
143 *1:241 0.75876611
144 *1:242 0.75876611
145 *1:243 0.75876611
146 *1:244 0.75876611
147 *1:245 0.75876611
148 *1:246 0.75876611
149 *1:247 0.75876611
150 *1:248 0.75876611
151 *1:249 0.75876611
152 *1:250 0.75876611
153 *1:251 0.75876611
154 *1:252 0.75876611
155 *1:253 0.75876611
156 *1:254 0.75876611
157 *1:255 0.75876611
158 *1:256 0.75876611
159 *1:257 0.75876611
160 *1:258 0.75876611
161 *1:259 0.75876611
162 *1:260 0.75876611
163 *1:261 0.75876611
164 *1:262 0.75876611
165 *1:263 0.75876611
166 *1:264 0.75876611
167 *1:265 0.75876611
168 *1:266 0.75876611
169 *1:267 0.75876611
170 *1:268 0.75876611
171 *1:269 0.75876611
172 *1:270 0.75876611
173 *1:271 0.75876611
174 *1:272 0.75876611
175 *1:273 0.75876611
176 *1:274 0.75876611
177 *1:275 0.75876611
178 *1:276 0.75876611
179 *1:277 0.75876611
180 *1:278 0.75876611
181 *1:279 0.75876611
182 *1:280 0.75876611
183 *1:281 0.75876611
184 *1:282 0.75876611
185 *1:283 0.75876611
186 *1:284 0.75876611
187 *1:285 0.75876611
188 *1:286 0.75876611
189 *1:287 0.75876611
190 *1:288 0.75876611
191 *1:289 0.75876611
192 *1:290 1.138149165
193 *1:291 0.75876611
194 *1:292 0.75876611
195 *4:A 0.379383055
196 *1:293 0.75876611
197 *1:294 0.75876611
198 *1:295 0.75876611
199 *1:296 0.75876611
200 *1:297 0.75876611
201 *1:298 0.75876611
202 *1:299 0.75876611
203 *1:300 0.75876611
204 *1:301 0.75876611
205 *1:302 0.75876611
206 *1:303 0.75876611
207 *1:304 0.75876611
208 *1:305 0.75876611
209 *1:306 0.75876611
210 *1:307 0.75876611
211 *1:308 0.75876611
212 *1:309 0.75876611
213 *1:310 0.75876611
214 *1:311 0.75876611
215 *1:312 0.75876611
216 *1:313 0.75876611
217 *1:314 0.75876611
218 *1:315 0.75876611
219 *1:316 0.75876611
220 *1:317 0.75876611
221 *1:318 0.75876611
222 *1:319 0.75876611
223 *1:320 0.75876611
224 *1:321 0.75876611
225 *1:322 0.75876611
226 *1:323 0.75876611
227 *1:324 0.75876611
228 *1:325 0.75876611
229 *1:326 0.75876611
230 *1:327 0.75876611
231 *1:328 0.75876611
232 *1:329 0.75876611
233 *1:330 0.75876611
234 *1:331 0.75876611
235 *1:332 0.75876611
236 *1:333 0.75876611
237 *1:334 0.75876611
238 *1:335 0.75876611
239 *1:336 0.75876611
240 *1:337 0.75876611
241 *1:338 0.75876611
242 *1:339 0.75876611
243 *1:340 0.75876611
244 *1:341 0.75876611
245 *1:342 0.75876611
246 *1:343 0.75876611
247 *1:344 0.75876611
248 *1:345 0.75876611
249 *1:346 0.75876611
250 *1:347 0.75876611
251 *1:348 0.75876611
252 *1:349 0.75876611
253 *1:350 0.75876611
254 *1:351 0.75876611
255 *1:352 0.75876611
256 *1:353 0.75876611
257 *1:354 0.75876611
258 *1:355 0.75876611
259 *1:356 0.75876611
260 *1:357 0.75876611
261 *1:358 0.75876611
262 *1:359 0.75876611
263 *1:360 0.75876611
264 *1:361 0.75876611
265 *1:362 0.75876611
266 *1:363 0.75876611
267 *1:364 0.75876611
268 *1:365 0.75876611
269 *1:366 0.75876611
270 *1:367 0.75876611
271 *1:368 0.75876611
272 *1:369 0.75876611
273 *1:370 0.75876611
274 *1:371 0.75876611
275 *1:372 0.75876611
276 *1:373 0.75876611
277 *1:374 0.75876611
278 *1:375 0.75876611
279 *1:376 0.75876611
280 *1:377 0.75876611
281 *1:378 0.75876611
282 *1:379 0.75876611
283 *1:380 0.75876611
284 *1:381 0.75876611
285 *5:A 0.379383055
*RES
1 *2:Y *1:1 0.22375
2 *1:2 *1:3 0.22375
3 *1:4 *1:5 0.22375
4 *1:6 *1:7 0.22375
5 *1:8 *1:9 0.22375
6 *1:10 *1:11 0.22375
7 *1:12 *1:13 0.22375
8 *1:14 *1:15 0.22375
9 *1:16 *1:17 0.22375
10 *1:18 *1:19 0.22375
11 *1:20 *1:21 0.22375
12 *1:22 *1:23 0.22375
13 *1:24 *1:25 0.22375
14 *1:26 *1:27 0.22375
15 *1:28 *1:29 0.22375
16 *1:30 *1:31 0.22375
17 *1:32 *1:33 0.22375
18 *1:34 *1:35 0.22375
19 *1:36 *1:37 0.22375
20 *1:38 *1:39 0.22375
21 *1:40 *1:41 0.22375
22 *1:42 *1:43 0.22375
23 *1:44 *1:45 0.22375
24 *1:46 *1:47 0.22375
25 *1:48 *1:49 0.22375
26 *1:50 *1:51 0.22375
27 *1:52 *1:53 0.22375
28 *1:54 *1:55 0.22375
29 *1:56 *1:57 0.22375
30 *1:58 *1:59 0.22375
31 *1:60 *1:61 0.22375
32 *1:62 *1:63 0.22375
33 *1:64 *1:65 0.22375
34 *1:66 *1:67 0.22375
35 *1:68 *1:69 0.22375
36 *1:70 *1:71 0.22375
37 *1:72 *1:73 0.22375
38 *1:74 *1:75 0.22375
39 *1:76 *1:77 0.22375
40 *1:78 *1:79 0.22375
41 *1:80 *1:81 0.22375
42 *1:82 *1:83 0.22375
43 *1:84 *1:85 0.22375
44 *1:86 *1:87 0.22375
45 *1:88 *1:89 0.22375
46 *1:90 *1:91 0.22375
47 *1:92 *1:93 0.22375
48 *1:94 *1:95 0.22375
49 *1:96 *1:97 0.22375
50 *1:98 *1:99 0.22375
51 *1:100 *1:101 0.22375
52 *1:102 *1:103 0.22375
53 *1:104 *1:105 0.22375
54 *1:106 *1:107 0.22375
55 *1:108 *1:109 0.22375
56 *1:110 *1:111 0.22375
57 *1:112 *1:113 0.22375
58 *1:114 *1:115 0.22375
59 *1:116 *1:117 0.22375
60 *1:118 *1:119 0.22375
61 *1:120 *1:121 0.22375
62 *1:122 *1:123 0.22375
63 *1:124 *1:125 0.22375
64 *1:126 *1:127 0.22375
65 *1:128 *1:129 0.22375
66 *1:130 *1:131 0.22375
67 *1:132 *1:133 0.22375
68 *1:134 *1:135 0.22375
69 *1:136 *1:137 0.22375
70 *1:138 *1:139 0.22375
71 *1:140 *1:141 0.22375
72 *1:142 *1:143 0.22375
73 *1:144 *1:145 0.22375
74 *1:146 *1:147 0.22375
75 *1:148 *1:149 0.22375
76 *1:150 *1:151 0.22375
77 *1:152 *1:153 0.22375
78 *1:154 *1:155 0.22375
79 *1:156 *1:157 0.22375
80 *1:158 *1:159 0.22375
81 *1:160 *1:161 0.22375
82 *1:162 *1:163 0.22375
83 *1:164 *1:165 0.22375
84 *1:166 *1:167 0.22375
85 *1:168 *1:169 0.22375
86 *1:170 *1:171 0.22375
87 *1:172 *1:173 0.22375
88 *1:174 *1:175 0.22375
89 *1:176 *1:177 0.22375
90 *1:178 *1:179 0.22375
91 *1:180 *1:181 0.22375
92 *1:182 *1:183 0.22375
93 *1:184 *1:185 0.22375
94 *1:186 *1:187 0.22375
95 *1:188 *1:189 0.22375
96 *1:190 *1:191 0.22375
97 *1:192 *1:193 0.22375
98 *1:194 *1:195 0.22375
99 *1:196 *1:197 0.22375
100 *1:198 *1:199 0.22375
101 *1:200 *1:201 0.891
102 *1:201 *1:202 1.866666667
103 *1:202 *1:203 1.866666667
104 *1:203 *1:204 1.866666667
105 *1:204 *1:205 1.866666667
106 *1:205 *1:206 1.866666667
107 *1:206 *1:207 1.866666667
108 *1:207 *1:208 1.866666667
109 *1:208 *1:209 1.866666667
110 *1:209 *1:210 1.866666667
111 *1:210 *1:211 1.866666667
112 *1:211 *1:212 1.866666667
113 *1:212 *1:213 1.866666667
114 *1:213 *1:214 1.866666667
115 *1:214 *1:215 1.866666667
116 *1:215 *1:216 1.866666667
117 *1:216 *1:217 1.866666667
118 *1:217 *1:218 1.866666667
119 *1:218 *1:219 1.866666667
120 *1:219 *1:220 1.866666667
121 *1:220 *1:221 1.866666667
122 *1:221 *1:222 1.866666667
123 *1:222 *1:223 1.866666667
124 *1:223 *1:224 1.866666667
125 *1:224 *1:225 1.866666667
126 *1:225 *1:226 1.866666667
127 *1:226 *1:227 1.866666667
128 *1:227 *1:228 1.866666667
129 *1:228 *1:229 1.866666667
130 *1:229 *1:230 1.866666667
131 *1:230 *3:A 1.866666667
132 *1:201 *1:231 1.866666667
133 *1:231 *1:232 1.866666667
134 *1:232 *1:233 1.866666667
135 *1:233 *1:234 1.866666667
136 *1:234 *1:235 1.866666667
137 *1:235 *1:236 1.866666667
138 *1:236 *1:237 1.866666667
139 *1:237 *1:238 1.866666667
140 *1:238 *1:239 1.866666667
141 *1:239 *1:240 1.866666667
142 *1:240 *1:241 1.866666667
143 *1:241 *1:242 1.866666667
144 *1:242 *1:243 1.866666667
145 *1:243 *1:244 1.866666667
146 *1:244 *1:245 1.866666667
147 *1:245 *1:246 1.866666667
148 *1:246 *1:247 1.866666667
149 *1:247 *1:248 1.866666667
150 *1:248 *1:249 1.866666667
151 *1:249 *1:250 1.866666667
152 *1:250 *1:251 1.866666667
153 *1:251 *1:252 1.866666667
154 *1:252 *1:253 1.866666667
155 *1:253 *1:254 1.866666667
156 *1:254 *1:255 1.866666667
157 *1:255 *1:256 1.866666667
158 *1:256 *1:257 1.866666667
159 *1:257 *1:258 1.866666667
160 *1:258 *1:259 1.866666667
161 *1:259 *1:260 1.866666667
162 *1:260 *1:261 1.866666667
163 *1:261 *1:262 1.866666667
164 *1:262 *1:263 1.866666667
165 *1:263 *1:264 1.866666667
166 *1:264 *1:265 1.866666667
167 *1:265 *1:266 1.866666667
168 *1:266 *1:267 1.866666667
169 *1:267 *1:268 1.866666667
170 *1:268 *1:269 1.866666667
171 *1:269 *1:270 1.866666667
172 *1:270 *1:271 1.866666667
173 *1:271 *1:272 1.866666667
174 *1:272 *1:273 1.866666667
175 *1:273 *1:274 1.866666667
176 *1:274 *1:275 1.866666667
177 *1:275 *1:276 1.866666667
178 *1:276 *1:277 1.866666667
179 *1:277 *1:278 1.866666667
180 *1:278 *1:279 1.866666667
181 *1:279 *1:280 1.866666667
182 *1:280 *1:281 1.866666667
183 *1:281 *1:282 1.866666667
184 *1:282 *1:283 1.866666667
185 *1:283 *1:284 1.866666667
186 *1:284 *1:285 1.866666667
187 *1:285 *1:286 1.866666667
188 *1:286 *1:287 1.866666667
189 *1:287 *1:288 1.866666667
190 *1:288 *1:289 1.866666667
191 *1:289 *1:290 1.866666667
192 *1:290 *1:291 1.866666667
193 *1:291 *1:292 1.866666667
194 *1:292 *4:A 1.866666667
195 *1:290 *1:293 1.866666667
196 *1:293 *1:294 1.866666667
197 *1:294 *1:295 1.866666667
198 *1:295 *1:296 1.866666667
199 *1:296 *1:297 1.866666667
200 *1:297 *1:298 1.866666667
201 *1:298 *1:299 1.866666667
202 *1:299 *1:300 1.866666667
203 *1:300 *1:301 1.866666667
204 *1:301 *1:302 1.866666667
205 *1:302 *1:303 1.866666667
206 *1:303 *1:304 1.866666667
207 *1:304 *1:305 1.866666667
208 *1:305 *1:306 1.866666667
209 *1:306 *1:307 1.866666667
210 *1:307 *1:308 1.866666667
211 *1:308 *1:309 1.866666667
212 *1:309 *1:310 1.866666667
213 *1:310 *1:311 1.866666667
214 *1:311 *1:312 1.866666667
215 *1:312 *1:313 1.866666667
216 *1:313 *1:314 1.866666667
217 *1:314 *1:315 1.866666667
218 *1:315 *1:316 1.866666667
219 *1:316 *1:317 1.866666667
220 *1:317 *1:318 1.866666667
221 *1:318 *1:319 1.866666667
222 *1:319 *1:320 1.866666667
223 *1:320 *1:321 1.866666667
224 *1:321 *1:322 1.866666667
225 *1:322 *1:323 1.866666667
226 *1:323 *1:324 1.866666667
227 *1:324 *1:325 1.866666667
228 *1:325 *1:326 1.866666667
229 *1:326 *1:327 1.866666667
230 *1:327 *1:328 1.866666667
231 *1:328 *1:329 1.866666667
232 *1:329 *1:330 1.866666667
233 *1:330 *1:331 1.866666667
234 *1:331 *1:332 1.866666667
235 *1:332 *1:333 1.866666667
236 *1:333 *1:334 1.866666667
237 *1:334 *1:335 1.866666667
238 *1:335 *1:336 1.866666667
239 *1:336 *1:337 1.866666667
240 *1:337 *1:338 1.866666667
241 *1:338 *1:339 1.866666667
242 *1:339 *1:340 1.866666667
243 *1:340 *1:341 1.866666667
244 *1:341 *1:342 1.866666667
245 *1:342 *1:343 1.866666667
246 *1:343 *1:344 1.866666667
247 *1:344 *1:345 1.866666667
248 *1:345 *1:346 1.866666667
249 *1:346 *1:347 1.866666667
250 *1:347 *1:348 1.866666667
251 *1:348 *1:349 1.866666667
252 *1:349 *1:350 1.866666667
253 *1:350 *1:351 1.866666667
254 *1:351 *1:352 1.866666667
255 *1:352 *1:353 1.866666667
256 *1:353 *1:354 1.866666667
257 *1:354 *1:355 1.866666667
258 *1:355 *1:356 1.866666667
259 *1:356 *1:357 1.866666667
260 *1:357 *1:358 1.866666667
261 *1:358 *1:359 1.866666667
262 *1:359 *1:360 1.866666667
263 *1:360 *1:361 1.866666667
264 *1:361 *1:362 1.866666667
265 *1:362 *1:363 1.866666667
266 *1:363 *1:364 1.866666667
267 *1:364 *1:365 1.866666667
268 *1:365 *1:366 1.866666667
269 *1:366 *1:367 1.866666667
270 *1:367 *1:368 1.866666667
271 *1:368 *1:369 1.866666667
272 *1:369 *1:370 1.866666667
273 *1:370 *1:371 1.866666667
274 *1:371 *1:372 1.866666667
275 *1:372 *1:373 1.866666667
276 *1:373 *1:374 1.866666667
277 *1:374 *1:375 1.866666667
278 *1:375 *1:376 1.866666667
279 *1:376 *1:377 1.866666667
280 *1:377 *1:378 1.866666667
281 *1:378 *1:379 1.866666667
282 *1:379 *1:380 1.866666667
283 *1:380 *1:381 1.866666667
284 *1:381 *5:A 1.866666667
*INDUC
1 *1:1 *1:2 0.00000000001414381768
2 *1:3 *1:4 0.00000000001414381768
3 *1:5 *1:6 0.00000000001414381768
4 *1:7 *1:8 0.00000000001414381768
5 *1:9 *1:10 0.00000000001414381768
6 *1:11 *1:12 0.00000000001414381768
7 *1:13 *1:14 0.00000000001414381768
8 *1:15 *1:16 0.00000000001414381768
9 *1:17 *1:18 0.00000000001414381768
10 *1:19 *1:20 0.00000000001414381768
11 *1:21 *1:22 0.00000000001414381768
12 *1:23 *1:24 0.00000000001414381768
13 *1:25 *1:26 0.00000000001414381768
14 *1:27 *1:28 0.00000000001414381768
15 *1:29 *1:30 0.00000000001414381768
16 *1:31 *1:32 0.00000000001414381768
17 *1:33 *1:34 0.00000000001414381768
18 *1:35 *1:36 0.00000000001414381768
19 *1:37 *1:38 0.00000000001414381768
20 *1:39 *1:40 0.00000000001414381768
21 *1:41 *1:42 0.00000000001414381768
22 *1:43 *1:44 0.00000000001414381768
23 *1:45 *1:46 0.00000000001414381768
24 *1:47 *1:48 0.00000000001414381768
25 *1:49 *1:50 0.00000000001414381768
26 *1:51 *1:52 0.00000000001414381768
27 *1:53 *1:54 0.00000000001414381768
28 *1:55 *1:56 0.00000000001414381768
29 *1:57 *1:58 0.00000000001414381768
30 *1:59 *1:60 0.00000000001414381768
31 *1:61 *1:62 0.00000000001414381768
32 *1:63 *1:64 0.00000000001414381768
33 *1:65 *1:66 0.00000000001414381768
34 *1:67 *1:68 0.00000000001414381768
35 *1:69 *1:70 0.00000000001414381768
36 *1:71 *1:72 0.00000000001414381768
37 *1:73 *1:74 0.00000000001414381768
38 *1:75 *1:76 0.00000000001414381768
39 *1:77 *1:78 0.00000000001414381768
40 *1:79 *1:80 0.00000000001414381768
41 *1:81 *1:82 0.00000000001414381768
42 *1:83 *1:84 0.00000000001414381768
43 *1:85 *1:86 0.00000000001414381768
44 *1:87 *1:88 0.00000000001414381768
45 *1:89 *1:90 0.00000000001414381768
46 *1:91 *1:92 0.00000000001414381768
47 *1:93 *1:94 0.00000000001414381768
48 *1:95 *1:96 0.00000000001414381768
49 *1:97 *1:98 0.00000000001414381768
50 *1:99 *1:100 0.00000000001414381768
51 *1:101 *1:102 0.00000000001414381768
52 *1:103 *1:104 0.00000000001414381768
53 *1:105 *1:106 0.00000000001414381768
54 *1:107 *1:108 0.00000000001414381768
55 *1:109 *1:110 0.00000000001414381768
56 *1:111 *1:112 0.00000000001414381768
57 *1:113 *1:114 0.00000000001414381768
58 *1:115 *1:116 0.00000000001414381768
59 *1:117 *1:118 0.00000000001414381768
60 *1:119 *1:120 0.00000000001414381768
61 *1:121 *1:122 0.00000000001414381768
62 *1:123 *1:124 0.00000000001414381768
63 *1:125 *1:126 0.00000000001414381768
64 *1:127 *1:128 0.00000000001414381768
65 *1:129 *1:130 0.00000000001414381768
66 *1:131 *1:132 0.00000000001414381768
67 *1:133 *1:134 0.00000000001414381768
68 *1:135 *1:136 0.00000000001414381768
69 *1:137 *1:138 0.00000000001414381768
70 *1:139 *1:140 0.00000000001414381768
71 *1:141 *1:142 0.00000000001414381768
72 *1:143 *1:144 0.00000000001414381768
73 *1:145 *1:146 0.00000000001414381768
74 *1:147 *1:148 0.00000000001414381768
75 *1:149 *1:150 0.00000000001414381768
76 *1:151 *1:152 0.00000000001414381768
77 *1:153 *1:154 0.00000000001414381768
78 *1:155 *1:156 0.00000000001414381768
79 *1:157 *1:158 0.00000000001414381768
80 *1:159 *1:160 0.00000000001414381768
81 *1:161 *1:162 0.00000000001414381768
82 *1:163 *1:164 0.00000000001414381768
83 *1:165 *1:166 0.00000000001414381768
84 *1:167 *1:168 0.00000000001414381768
85 *1:169 *1:170 0.00000000001414381768
86 *1:171 *1:172 0.00000000001414381768
87 *1:173 *1:174 0.00000000001414381768
88 *1:175 *1:176 0.00000000001414381768
89 *1:177 *1:178 0.00000000001414381768
90 *1:179 *1:180 0.00000000001414381768
91 *1:181 *1:182 0.00000000001414381768
92 *1:183 *1:184 0.00000000001414381768
93 *1:185 *1:186 0.00000000001414381768
94 *1:187 *1:188 0.00000000001414381768
95 *1:189 *1:190 0.00000000001414381768
96 *1:191 *1:192 0.00000000001414381768
97 *1:193 *1:194 0.00000000001414381768
98 *1:195 *1:196 0.00000000001414381768
99 *1:197 *1:198 0.00000000001414381768
100 *1:199 *1:200 0.00000000001414381768
*END
