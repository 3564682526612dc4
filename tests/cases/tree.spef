*SPEF "IEEE 1481-1998"
*DESIGN "tree"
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
*1 tree
*2 drv
*3 s1
*4 s2
*5 s3

*D_NET *1 208.0882603
*CONN
*I *2:Y O
*I *3:A I
*I *4:A I
*I *5:A I
*CAP
1 *2:Y 0.38944961
2 *1:1 0.77889922
3 *1:2 0.77889922
4 *1:3 0.77889922
5 *1:4 0.77889922
6 *1:5 0.77889922
7 *1:6 0.77889922
8 *1:7 0.77889922
9 *1:8 0.77889922
10 *1:9 0.77889922
11 *1:10 0.77889922
12 *1:11 0.77889922
13 *1:12 0.77889922
14 *1:13 0.77889922
15 *1:14 0.77889922
16 *1:15 0.77889922
17 *1:16 0.77889922
18 *1:17 0.77889922
19 *1:18 0.77889922
20 *1:19 0.77889922
21 *1:20 0.77889922
22 *1:21 0.77889922
23 *1:22 0.77889922
24 *1:23 0.77889922
25 *1:24 0.77889922
26 *1:25 0.77889922
27 *1:26 0.77889922
28 *1:27 0.77889922
29 *1:28 0.77889922
30 *1:29 0.77889922
31 *1:30 0.77889922
32 *1:31 0.42371488
33 *1:32 0.84742976
34 *1:33 0.84742976
35 *1:34 0.84742976
36 *1:35 0.84742976
37 *1:36 0.84742976
38 *1:37 0.84742976
39 *1:38 0.84742976
40 *1:39 0.84742976
41 *1:40 0.84742976
42 *1:41 0.84742976
43 *1:42 0.84742976
44 *1:43 0.84742976
45 *1:44 0.84742976
46 *1:45 0.84742976
47 *3:A 0.42371488
48 *1:46 0.77889922
49 *1:47 0.77889922
50 *1:48 0.77889922
51 *1:49 0.77889922
52 *1:50 0.77889922
53 *1:51 0.77889922
54 *1:52 0.77889922
55 *1:53 0.77889922
56 *1:54 0.77889922
57 *1:55 0.77889922
58 *1:56 0.77889922
59 *1:57 0.77889922
60 *1:58 0.77889922
61 *1:59 0.77889922
62 *1:60 0.77889922
63 *1:61 0.77889922
64 *1:62 0.77889922
65 *1:63 0.77889922
66 *1:64 0.77889922
67 *1:65 0.77889922
68 *1:66 0.77889922
69 *1:67 0.77889922
70 *1:68 0.77889922
71 *1:69 0.77889922
72 *1:70 0.38944961
73 *1:71 0.84742976
74 *1:72 0.84742976
75 *1:73 0.84742976
76 *1:74 0.84742976
77 *1:75 0.84742976
78 *1:76 0.84742976
79 *1:77 0.84742976
80 *1:78 0.84742976
81 *1:79 0.84742976
82 *1:80 0.84742976
83 *1:81 0.84742976
84 *1:82 0.84742976
85 *1:83 0.84742976
86 *1:84 0.84742976
87 *1:85 0.84742976
88 *1:86 0.84742976
89 *1:87 0.84742976
90 *1:88 0.84742976
91 *1:89 0.84742976
92 *1:90 0.84742976
93 *1:91 0.84742976
94 *1:92 0.84742976
95 *1:93 0.84742976
96 *1:94 0.84742976
97 *1:95 0.84742976
98 *1:96 0.84742976
99 *1:97 0.84742976
100 *1:98 0.84742976
101 *1:99 0.84742976
102 *1:100 0.84742976
103 *1:101 0.84742976
104 *1:102 0.84742976
105 *1:103 0.84742976
106 *1:104 0.84742976
107 *1:105 0.84742976
108 *1:106 0.84742976
109 *1:107 0.84742976
110 *1:108 0.84742976
111 *1:109 0.84742976
112 *1:110 0.84742976
113 *1:111 0.84742976
114 *1:112 0.84742976
115 *1:113 0.84742976
116 *1:114 0.84742976
117 *1:115 0.84742976
118 *1:116 0.84742976
119 *1:117 0.84742976
120 *1:118 0.84742976
121 *1:119 0.84742976
122 *1:120 0.84742976
123 *1:121 0.84742976
124 *1:122 0.84742976
125 *1:123 0.84742976
126 *1:124 0.84742976
127 *1:125 0.84742976
128 *1:126 0.84742976
129 *1:127 0.84742976
130 *1:128 0.84742976
131 *1:129 0.84742976
132 *1:130 0.84742976
133 *4:A 0.42371488
134 *1:131 0.84742976
135 *1:132 0.84742976
136 *1:133 0.84742976
137 *1:134 0.84742976
138 *1:135 0.84742976
139 *1:136 0.84742976
140 *1:137 0.84742976
141 *1:138 0.84742976
142 *1:139 0.84742976
143 *1:140 0.84742976
144 *1:141 0.84742976
145 *1:142 0.84742976
146 *1:143 0.84742976
147 *1:144 0.84742976
148 *1:145 0.84742976
149 *1:146 0.84742976
150 *1:147 0.84742976
151 *1:148 0.84742976
152 *1:149 0.84742976
153 *1:150 0.84742976
154 *1:151 0.84742976
155 *1:152 0.84742976
156 *1:153 0.84742976
157 *1:154 0.84742976
158 *1:155 0.84742976
159 *1:156 0.84742976
160 *1:157 0.84742976
161 *1:158 0.84742976
162 *1:159 0.84742976
163 *1:160 0.84742976
164 *1:161 0.84742976
165 *1:162 0.84742976
166 *1:163 0.84742976
167 *1:164 0.84742976
168 *1:165 0.84742976
169 *1:166 0.84742976
170 *1:167 0.84742976
171 *1:168 0.84742976
172 *1:169 0.84742976
173 *1:170 0.84742976
174 *1:171 0.84742976
175 *1:172 0.84742976
176 *1:173 0.84742976
177 *1:174 0.84742976
178 *1:175 0.84742976
179 *1:176 0.84742976
180 *1:177 0.84742976
181 *1:178 0.84742976
182 *1:179 0.84742976
183 *1:180 0.84742976
184 *1:181 0.84742976
185 *1:182 0.84742976
186 *1:183 0.84742976
187 *1:184 0.84742976
188 *1:185 0.84742976
189 *1:186 0.84742976
190 *1:187 0.84742976
191 *1:188 0.84742976
192 *1:189 0.84742976
193 *1:190 0.84742976
194 *1:191 0.84742976
195 *1:192 0.84742976
196 *1:193 0.84742976
197 *1:194 0.84742976
198 *1:195 0.84742976
199 *1:196 0.84742976
200 *1:197 0.84742976
201 *1:198 0.84742976
202 *1:199 0.84742976
203 *1:200 0.84742976
204 *1:201 0.84742976
205 *1:202 0.84742976
206 *1:203 0.84742976
207 *1:204 0.84742976
208 *1:205 0.84742976
209 *1:206 0.84742976
210 *1:207 0.84742976
211 *1:208 0.84742976
212 *1:209 0.84742976
213 *1:210 0.84742976
214 *1:211 0.84742976
215 *1:212 0.84742976
216 *1:213 0.84742976
217 *1:214 0.84742976
218 *1:215 0.84742976
219 *1:216 0.84742976
220 *1:217 0.84742976
221 *1:218 0.84742976
222 *1:219 0.84742976
223 *1:220 0.84742976
224 *1:221 0.84742976
225 *1:222 0.84742976
226 *1:223 0.84742976
227 *1:224 0.84742976
228 *1:225 0.84742976
229 *1:226 0.84742976
230 *1:227 0.84742976
231 *1:228 0.84742976
232 *1:229 0.84742976
233 *1:230 0.84742976
234 *1:231 0.84742976
235 *1:232 0.84742976
236 *1:233 0.84742976
237 *1:234 0.84742976
238 *1:235 0.84742976
239 *1:236 0.84742976
240 *1:237 0.84742976
241 *1:238 0.84742976
242 *1:239 0.84742976
243 *1:240 0.84742976
244 *1:241 0.84742976
245 *1:242 0.84742976
246 *1:243 0.84742976
247 *1:244 0.84742976
248 *1:245 0.84742976
249 *1:246 0.84742976
250 *1:247 0.84742976
251 *1:248 0.84742976
252 *1:249 0.84742976
253 *5:A 0.42371488
*RES
1 *2:Y *1:1 10.35714286
2 *1:1 *1:2 10.35714286
3 *1:2 *1:3 10.35714286
4 *1:3 *1:4 10.35714286
5 *1:4 *1:5 10.35714286
6 *1:5 *1:6 10.35714286
7 *1:6 *1:7 10.35714286
8 *1:7 *1:8 10.35714286
9 *1:8 *1:9 10.35714286
10 *1:9 *1:10 10.35714286
11 *1:10 *1:11 10.35714286
12 *1:11 *1:12 10.35714286
13 *1:12 *1:13 10.35714286
14 *1:13 *1:14 10.35714286
15 *1:14 *1:15 10.35714286
16 *1:15 *1:16 10.35714286
17 *1:16 *1:17 10.35714286
18 *1:17 *1:18 10.35714286
19 *1:18 *1:19 10.35714286
20 *1:19 *1:20 10.35714286
21 *1:20 *1:21 10.35714286
22 *1:21 *1:22 10.35714286
23 *1:22 *1:23 10.35714286
24 *1:23 *1:24 10.35714286
25 *1:24 *1:25 10.35714286
26 *1:25 *1:26 10.35714286
27 *1:26 *1:27 10.35714286
28 *1:27 *1:28 10.35714286
29 *1:28 *1:29 10.35714286
30 *1:29 *1:30 10.35714286
31 *1:30 *1:31 15
32 *1:31 *1:32 10.35714286
33 *1:32 *1:33 10.35714286
34 *1:33 *1:34 10.35714286
35 *1:34 *1:35 10.35714286
36 *1:35 *1:36 10.35714286
37 *1:36 *1:37 10.35714286
38 *1:37 *1:38 10.35714286
39 *1:38 *1:39 10.35714286
40 *1:39 *1:40 10.35714286
41 *1:40 *1:41 10.35714286
42 *1:41 *1:42 10.35714286
43 *1:42 *1:43 10.35714286
44 *1:43 *1:44 10.35714286
45 *1:44 *1:45 10.35714286
46 *1:45 *3:A 10.35714286
47 *1:30 *1:46 10.35714286
48 *1:46 *1:47 10.35714286
49 *1:47 *1:48 10.35714286
50 *1:48 *1:49 10.35714286
51 *1:49 *1:50 10.35714286
52 *1:50 *1:51 10.35714286
53 *1:51 *1:52 10.35714286
54 *1:52 *1:53 10.35714286
55 *1:53 *1:54 10.35714286
56 *1:54 *1:55 10.35714286
57 *1:55 *1:56 10.35714286
58 *1:56 *1:57 10.35714286
59 *1:57 *1:58 10.35714286
60 *1:58 *1:59 10.35714286
61 *1:59 *1:60 10.35714286
62 *1:60 *1:61 10.35714286
63 *1:61 *1:62 10.35714286
64 *1:62 *1:63 10.35714286
65 *1:63 *1:64 10.35714286
66 *1:64 *1:65 10.35714286
67 *1:65 *1:66 10.35714286
68 *1:66 *1:67 10.35714286
69 *1:67 *1:68 10.35714286
70 *1:68 *1:69 10.35714286
71 *1:69 *1:70 10.35714286
72 *1:70 *1:71 15
73 *1:71 *1:72 10.35714286
74 *1:72 *1:73 10.35714286
75 *1:73 *1:74 10.35714286
76 *1:74 *1:75 10.35714286
77 *1:75 *1:76 10.35714286
78 *1:76 *1:77 10.35714286
79 *1:77 *1:78 10.35714286
80 *1:78 *1:79 10.35714286
81 *1:79 *1:80 10.35714286
82 *1:80 *1:81 10.35714286
83 *1:81 *1:82 10.35714286
84 *1:82 *1:83 10.35714286
85 *1:83 *1:84 10.35714286
86 *1:84 *1:85 10.35714286
87 *1:85 *1:86 10.35714286
88 *1:86 *1:87 10.35714286
89 *1:87 *1:88 10.35714286
90 *1:88 *1:89 10.35714286
91 *1:89 *1:90 10.35714286
92 *1:90 *1:91 10.35714286
93 *1:91 *1:92 10.35714286
94 *1:92 *1:93 10.35714286
95 *1:93 *1:94 10.35714286
96 *1:94 *1:95 10.35714286
97 *1:95 *1:96 10.35714286
98 *1:96 *1:97 10.35714286
99 *1:97 *1:98 10.35714286
100 *1:98 *1:99 10.35714286
101 *1:99 *1:100 10.35714286
102 *1:100 *1:101 10.35714286
103 *1:101 *1:102 10.35714286
104 *1:102 *1:103 10.35714286
105 *1:103 *1:104 10.35714286
106 *1:104 *1:105 10.35714286
107 *1:105 *1:106 10.35714286
108 *1:106 *1:107 10.35714286
109 *1:107 *1:108 10.35714286
110 *1:108 *1:109 10.35714286
111 *1:109 *1:110 10.35714286
112 *1:110 *1:111 10.35714286
113 *1:111 *1:112 10.35714286
114 *1:112 *1:113 10.35714286
115 *1:113 *1:114 10.35714286
116 *1:114 *1:115 10.35714286
117 *1:115 *1:116 10.35714286
118 *1:116 *1:117 10.35714286
119 *1:117 *1:118 10.35714286
120 *1:118 *1:119 10.35714286
121 *1:119 *1:120 10.35714286
122 *1:120 *1:121 10.35714286
123 *1:121 *1:122 10.35714286
124 *1:122 *1:123 10.35714286
125 *1:123 *1:124 10.35714286
126 *1:124 *1:125 10.35714286
127 *1:125 *1:126 10.35714286
128 *1:126 *1:127 10.35714286
129 *1:127 *1:128 10.35714286
130 *1:128 *1:129 10.35714286
131 *1:129 *1:130 10.35714286
132 *1:130 *4:A 10.35714286
133 *1:71 *1:131 10.35714286
134 *1:131 *1:132 10.35714286
135 *1:132 *1:133 10.35714286
136 *1:133 *1:134 10.35714286
137 *1:134 *1:135 10.35714286
138 *1:135 *1:136 10.35714286
139 *1:136 *1:137 10.35714286
140 *1:137 *1:138 10.35714286
141 *1:138 *1:139 10.35714286
142 *1:139 *1:140 10.35714286
143 *1:140 *1:141 10.35714286
144 *1:141 *1:142 10.35714286
145 *1:142 *1:143 10.35714286
146 *1:143 *1:144 10.35714286
147 *1:144 *1:145 10.35714286
148 *1:145 *1:146 10.35714286
149 *1:146 *1:147 10.35714286
150 *1:147 *1:148 10.35714286
151 *1:148 *1:149 10.35714286
152 *1:149 *1:150 10.35714286
153 *1:150 *1:151 10.35714286
154 *1:151 *1:152 10.35714286
155 *1:152 *1:153 10.35714286
156 *1:153 *1:154 10.35714286
157 *1:154 *1:155 10.35714286
158 *1:155 *1:156 10.35714286
159 *1:156 *1:157 10.35714286
160 *1:157 *1:158 10.35714286
161 *1:158 *1:159 10.35714286
162 *1:159 *1:160 10.35714286
163 *1:160 *1:161 10.35714286
164 *1:161 *1:162 10.35714286
165 *1:162 *1:163 10.35714286
166 *1:163 *1:164 10.35714286
167 *1:164 *1:165 10.35714286
168 *1:165 *1:166 10.35714286
169 *1:166 *1:167 10.35714286
170 *1:167 *1:168 10.35714286
171 *1:168 *1:169 10.35714286
172 *1:169 *1:170 10.35714286
173 *1:170 *1:171 10.35714286
174 *1:171 *1:172 10.35714286
175 *1:172 *1:173 10.35714286
176 *1:173 *1:174 10.35714286
177 *1:174 *1:175 10.35714286
178 *1:175 *1:176 10.35714286
179 *1:176 *1:177 10.35714286
180 *1:177 *1:178 10.35714286
181 *1:178 *1:179 10.35714286
182 *1:179 *1:180 10.35714286
183 *1:180 *1:181 10.35714286
184 *1:181 *1:182 10.35714286
185 *1:182 *1:183 10.35714286
186 *1:183 *1:184 10.35714286
187 *1:184 *1:185 10.35714286
188 *1:185 *1:186 10.35714286
189 *1:186 *1:187 10.35714286
190 *1:187 *1:188 10.35714286
191 *1:188 *1:189 10.35714286
192 *1:189 *1:190 10.35714286
193 *1:190 *1:191 10.35714286
194 *1:191 *1:192 10.35714286
195 *1:192 *1:193 10.35714286
196 *1:193 *1:194 10.35714286
197 *1:194 *1:195 10.35714286
198 *1:195 *1:196 10.35714286
199 *1:196 *1:197 10.35714286
200 *1:197 *1:198 10.35714286
201 *1:198 *1:199 10.35714286
202 *1:199 *1:200 10.35714286
203 *1:200 *1:201 10.35714286
204 *1:201 *1:202 10.35714286
205 *1:202 *1:203 10.35714286
206 *1:203 *1:204 10.35714286
207 *1:204 *1:205 10.35714286
208 *1:205 *1:206 10.35714286
209 *1:206 *1:207 10.35714286
210 *1:207 *1:208 10.35714286
211 *1:208 *1:209 10.35714286
212 *1:209 *1:210 10.35714286
213 *1:210 *1:211 10.35714286
214 *1:211 *1:212 10.35714286
215 *1:212 *1:213 10.35714286
216 *1:213 *1:214 10.35714286
217 *1:214 *1:215 10.35714286
218 *1:215 *1:216 10.35714286
219 *1:216 *1:217 10.35714286
220 *1:217 *1:218 10.35714286
221 *1:218 *1:219 10.35714286
222 *1:219 *1:220 10.35714286
223 *1:220 *1:221 10.35714286
224 *1:221 *1:222 10.35714286
225 *1:222 *1:223 10.35714286
226 *1:223 *1:224 10.35714286
227 *1:224 *1:225 10.35714286
228 *1:225 *1:226 10.35714286
229 *1:226 *1:227 10.35714286
230 *1:227 *1:228 10.35714286
231 *1:228 *1:229 10.35714286
232 *1:229 *1:230 10.35714286
233 *1:230 *1:231 10.35714286
234 *1:231 *1:232 10.35714286
235 *1:232 *1:233 10.35714286
236 *1:233 *1:234 10.35714286
237 *1:234 *1:235 10.35714286
238 *1:235 *1:236 10.35714286
239 *1:236 *1:237 10.35714286
240 *1:237 *1:238 10.35714286
241 *1:238 *1:239 10.35714286
242 *1:239 *1:240 10.35714286
243 *1:240 *1:241 10.35714286
244 *1:241 *1:242 10.35714286
245 *1:242 *1:243 10.35714286
246 *1:243 *1:244 10.35714286
247 *1:244 *1:245 10.35714286
248 *1:245 *1:246 10.35714286
249 *1:246 *1:247 10.35714286
250 *1:247 *1:248 10.35714286
251 *1:248 *1:249 10.35714286
252 *1:249 *5:A 10.35714286
*END
