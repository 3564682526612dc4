*SPEF "IEEE 1481-1998"
*DESIGN "coupled3"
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
*1 coupled3
*2 drv
*3 drv2
*4 drv3
*5 s1
*6 s2
*7 s3

*D_NET *1 627.7070236
*CONN
*I *2:Y O
*I *3:Y O
*I *4:Y O
*I *5:A I
*I *6:A I
*I *7:A I
*CAP
1 *2:Y 0.65861256
2 *1:2 1.31722512
3 *1:4 1.31722512
4 *1:6 1.31722512
5 *1:8 1.31722512
6 *1:10 1.31722512
7 *1:12 1.31722512
8 *1:14 1.31722512
9 *1:16 1.31722512
10 *1:18 1.31722512
11 *1:20 1.31722512
12 *1:22 1.31722512
13 *1:24 1.31722512
14 *1:26 1.31722512
15 *1:28 1.31722512
16 *1:30 1.31722512
17 *1:32 1.31722512
18 *1:34 1.31722512
19 *1:36 1.31722512
20 *1:38 1.31722512
21 *1:40 1.31722512
22 *1:42 1.31722512
23 *1:44 1.31722512
24 *1:46 1.31722512
25 *1:48 1.31722512
26 *1:50 1.31722512
27 *1:52 1.31722512
28 *1:54 1.31722512
29 *1:56 1.31722512
30 *1:58 1.31722512
31 *1:60 1.31722512
32 *1:62 1.31722512
33 *1:64 1.31722512
34 *1:66 1.31722512
35 *1:68 1.31722512
36 *1:70 1.31722512
37 *1:72 1.31722512
38 *1:74 1.31722512
39 *1:76 1.31722512
40 *1:78 1.31722512
41 *1:80 1.31722512
42 *1:82 1.31722512
43 *1:84 1.31722512
44 *1:86 1.31722512
45 *1:88 1.31722512
46 *1:90 1.31722512
47 *1:92 1.31722512
48 *1:94 1.31722512
49 *1:96 1.31722512
50 *1:98 1.31722512
51 *1:100 1.31722512
52 *1:102 1.31722512
53 *1:104 1.31722512
54 *1:106 1.31722512
55 *1:108 1.31722512
56 *1:110 1.31722512
57 *1:112 1.31722512
58 *1:114 1.31722512
59 *1:116 1.31722512
60 *1:118 1.31722512
61 *1:120 1.31722512
62 *1:122 1.31722512
63 *1:124 1.31722512
64 *1:126 1.31722512
65 *1:128 1.31722512
66 *1:130 1.31722512
67 *1:132 1.31722512
68 *1:134 1.31722512
69 *1:136 1.31722512
70 *1:138 1.31722512
71 *1:140 1.31722512
72 *1:142 1.31722512
73 *1:144 1.31722512
74 *1:146 1.31722512
75 *1:148 1.31722512
76 *1:150 1.31722512
77 *1:152 1.31722512
78 *1:154 1.31722512
79 *1:156 1.31722512
80 *1:158 1.31722512
81 *1:160 1.31722512
82 *1:162 1.31722512
83 *1:164 1.31722512
84 *1:166 1.31722512
85 *1:168 1.31722512
86 *1:170 1.31722512
87 *1:172 1.31722512
88 *1:174 1.31722512
89 *1:176 1.31722512
90 *1:178 1.31722512
91 *1:180 1.31722512
92 *1:182 1.31722512
93 *1:184 1.31722512
94 *1:186 1.31722512
95 *1:188 1.31722512
96 *1:190 1.31722512
97 *1:192 1.31722512
98 *1:194 1.31722512
99 *1:196 1.31722512
100 *1:198 1.31722512
101 *5:A 0.65861256
102 *3:Y 0.65861256
103 *1:201 1.31722512
104 *1:203 1.31722512
105 *1:205 1.31722512
106 *1:207 1.31722512
107 *1:209 1.31722512
108 *1:211 1.31722512
109 *1:213 1.31722512
110 *1:215 1.31722512
111 *1:217 1.31722512
112 *1:219 1.31722512
113 *1:221 1.31722512
114 *1:223 1.31722512
115 *1:225 1.31722512
116 *1:227 1.31722512
117 *1:229 1.31722512
118 *1:231 1.31722512
119 *1:233 1.31722512
120 *1:235 1.31722512
121 *1:237 1.31722512
122 *1:239 1.31722512
123 *1:241 1.31722512
124 *1:243 1.31722512
125 *1:245 1.31722512
126 *1:247 1.31722512
127 *1:249 1.31722512
128 *1:251 1.31722512
129 *1:253 1.31722512
130 *1:255 1.31722512
131 *1:257 1.31722512
132 *1:259 1.31722512
133 *1:261 1.31722512
134 *1:263 1.31722512
135 *1:265 1.31722512
136 *1:267 1.31722512
137 *1:269 1.31722512
138 *1:271 1.31722512
139 *1:273 1.31722512
140 *1:275 1.31722512
141 *1:277 1.31722512
142 *1:279 1.31722512
143 *1:281 1.31722512
144 *1:283 1.31722512
145 *1:285 1.31722512
146 *1:287 1.31722512
147 *1:289 1.31722512
148 *1:291 1.31722512
149 *1:293 1.31722512
150 *1:295 1.31722512
151 *1:297 1.31722512
152 *1:299 1.31722512
153 *1:301 1.31722512
154 *1:303 1.31722512
155 *1:305 1.31722512
156 *1:307 1.31722512
157 *1:309 1.31722512
158 *1:311 1.31722512
159 *1:313 1.31722512
160 *1:315 1.31722512
161 *1:317 1.31722512
162 *1:319 1.31722512
163 *1:321 1.31722512
164 *1:323 1.31722512
165 *1:325 1.31722512
166 *1:327 1.31722512
167 *1:329 1.31722512
168 *1:331 1.31722512
169 *1:333 1.31722512
170 *1:335 1.31722512
171 *1:337 1.31722512
172 *1:339 1.31722512
173 *1:341 1.31722512
174 *1:343 1.31722512
175 *1:345 1.31722512
176 *1:347 1.31722512
177 *1:349 1.31722512
178 *1:351 1.31722512
179 *1:353 1.31722512
180 *1:355 1.31722512
181 *1:357 1.31722512
182 *1:359 1.31722512
183 *1:361 1.31722512
184 *1:363 1.31722512
185 *1:365 1.31722512
186 *1:367 1.31722512
187 *1:369 1.31722512
188 *1:371 1.31722512
189 *1:373 1.31722512
190 *1:375 1.31722512
191 *1:377 1.31722512
192 *1:379 1.31722512
193 *1:381 1.31722512
194 *1:383 1.31722512
195 *1:385 1.31722512
196 *1:387 1.31722512
197 *1:389 1.31722512
198 *1:391 1.31722512
199 *1:393 1.31722512
200 *1:395 1.31722512
201 *1:397 1.31722512
202 *6:A 0.65861256
203 *4:Y 0.65861256
204 *1:400 1.31722512
205 *1:402 1.31722512
206 *1:404 1.31722512
207 *1:406 1.31722512
208 *1:408 1.31722512
209 *1:410 1.31722512
210 *1:412 1.31722512
211 *1:414 1.31722512
212 *1:416 1.31722512
213 *1:418 1.31722512
214 *1:420 1.31722512
215 *1:422 1.31722512
216 *1:424 1.31722512
217 *1:426 1.31722512
218 *1:428 1.31722512
219 *1:430 1.31722512
220 *1:432 1.31722512
221 *1:434 1.31722512
222 *1:436 1.31722512
223 *1:438 1.31722512
224 *1:440 1.31722512
225 *1:442 1.31722512
226 *1:444 1.31722512
227 *1:446 1.31722512
228 *1:448 1.31722512
229 *1:450 1.31722512
230 *1:452 1.31722512
231 *1:454 1.31722512
232 *1:456 1.31722512
233 *1:458 1.31722512
234 *1:460 1.31722512
235 *1:462 1.31722512
236 *1:464 1.31722512
237 *1:466 1.31722512
238 *1:468 1.31722512
239 *1:470 1.31722512
240 *1:472 1.31722512
241 *1:474 1.31722512
242 *1:476 1.31722512
243 *1:478 1.31722512
244 *1:480 1.31722512
245 *1:482 1.31722512
246 *1:484 1.31722512
247 *1:486 1.31722512
248 *1:488 1.31722512
249 *1:490 1.31722512
250 *1:492 1.31722512
251 *1:494 1.31722512
252 *1:496 1.31722512
253 *1:498 1.31722512
254 *1:500 1.31722512
255 *1:502 1.31722512
256 *1:504 1.31722512
257 *1:506 1.31722512
258 *1:508 1.31722512
259 *1:510 1.31722512
260 *1:512 1.31722512
261 *1:514 1.31722512
262 *1:516 1.31722512
263 *1:518 1.31722512
264 *1:520 1.31722512
265 *1:522 1.31722512
266 *1:524 1.31722512
267 *1:526 1.31722512
268 *1:528 1.31722512
269 *1:530 1.31722512
270 *1:532 1.31722512
271 *1:534 1.31722512
272 *1:536 1.31722512
273 *1:538 1.31722512
274 *1:540 1.31722512
275 *1:542 1.31722512
276 *1:544 1.31722512
277 *1:546 1.31722512
278 *1:548 1.31722512
279 *1:550 1.31722512
280 *1:552 1.31722512
281 *1:554 1.31722512
282 *1:556 1.31722512
283 *1:558 1.31722512
284 *1:560 1.31722512
285 *1:562 1.31722512
286 *1:564 1.31722512
287 *1:566 1.31722512
288 *1:568 1.31722512
289 *1:570 1.31722512
290 *1:572 1.31722512
291 *1:574 1.31722512
292 *1:576 1.31722512
293 *1:578 1.31722512
294 *1:580 1.31722512
295 *1:582 1.31722512
296 *1:584 1.31722512
297 *1:586 1.31722512
298 *1:588 1.31722512
299 *1:590 1.31722512
300 *1:592 1.31722512
301 *1:594 1.31722512
302 *1:596 1.31722512
303 *7:A 0.65861256
304 *2:Y *3:Y 0.5813487188
305 *1:2 *1:201 1.162697438
306 *1:4 *1:203 1.162697438
307 *1:6 *1:205 1.162697438
308 *1:8 *1:207 1.162697438
309 *1:10 *1:209 1.162697438
310 *1:12 *1:211 1.162697438
311 *1:14 *1:213 1.162697438
312 *1:16 *1:215 1.162697438
313 *1:18 *1:217 1.162697438
314 *1:20 *1:219 1.162697438
315 *1:22 *1:221 1.162697438
316 *1:24 *1:223 1.162697438
317 *1:26 *1:225 1.162697438
318 *1:28 *1:227 1.162697438
319 *1:30 *1:229 1.162697438
320 *1:32 *1:231 1.162697438
321 *1:34 *1:233 1.162697438
322 *1:36 *1:235 1.162697438
323 *1:38 *1:237 1.162697438
324 *1:40 *1:239 1.162697438
325 *1:42 *1:241 1.162697438
326 *1:44 *1:243 1.162697438
327 *1:46 *1:245 1.162697438
328 *1:48 *1:247 1.162697438
329 *1:50 *1:249 1.162697438
330 *1:52 *1:251 1.162697438
331 *1:54 *1:253 1.162697438
332 *1:56 *1:255 1.162697438
333 *1:58 *1:257 1.162697438
334 *1:60 *1:259 1.162697438
335 *1:62 *1:261 1.162697438
336 *1:64 *1:263 1.162697438
337 *1:66 *1:265 1.162697438
338 *1:68 *1:267 1.162697438
339 *1:70 *1:269 1.162697438
340 *1:72 *1:271 1.162697438
341 *1:74 *1:273 1.162697438
342 *1:76 *1:275 1.162697438
343 *1:78 *1:277 1.162697438
344 *1:80 *1:279 1.162697438
345 *1:82 *1:281 1.162697438
346 *1:84 *1:283 1.162697438
347 *1:86 *1:285 1.162697438
348 *1:88 *1:287 1.162697438
349 *1:90 *1:289 1.162697438
350 *1:92 *1:291 1.162697438
351 *1:94 *1:293 1.162697438
352 *1:96 *1:295 1.162697438
353 *1:98 *1:297 1.162697438
354 *1:100 *1:299 1.162697438
355 *1:102 *1:301 1.162697438
356 *1:104 *1:303 1.162697438
357 *1:106 *1:305 1.162697438
358 *1:108 *1:307 1.162697438
359 *1:110 *1:309 1.162697438
360 *1:112 *1:311 1.162697438
361 *1:114 *1:313 1.162697438
362 *1:116 *1:315 1.162697438
363 *1:118 *1:317 1.162697438
364 *1:120 *1:319 1.162697438
365 *1:122 *1:321 1.162697438
366 *1:124 *1:323 1.162697438
367 *1:126 *1:325 1.162697438
368 *1:128 *1:327 1.162697438
369 *1:130 *1:329 1.162697438
370 *1:132 *1:331 1.162697438
371 *1:134 *1:333 1.162697438
372 *1:136 *1:335 1.162697438
373 *1:138 *1:337 1.162697438
374 *1:140 *1:339 1.162697438
375 *1:142 *1:341 1.162697438
376 *1:144 *1:343 1.162697438
377 *1:146 *1:345 1.162697438
378 *1:148 *1:347 1.162697438
379 *1:150 *1:349 1.162697438
380 *1:152 *1:351 1.162697438
381 *1:154 *1:353 1.162697438
382 *1:156 *1:355 1.162697438
383 *1:158 *1:357 1.162697438
384 *1:160 *1:359 1.162697438
385 *1:162 *1:361 1.162697438
386 *1:164 *1:363 1.162697438
387 *1:166 *1:365 1.162697438
388 *1:168 *1:367 1.162697438
389 *1:170 *1:369 1.162697438
390 *1:172 *1:371 1.162697438
391 *1:174 *1:373 1.162697438
392 *1:176 *1:375 1.162697438
393 *1:178 *1:377 1.162697438
394 *1:180 *1:379 1.162697438
395 *1:182 *1:381 1.162697438
396 *1:184 *1:383 1.162697438
397 *1:186 *1:385 1.162697438
398 *1:188 *1:387 1.162697438
399 *1:190 *1:389 1.162697438
400 *1:192 *1:391 1.162697438
401 *1:194 *1:393 1.162697438
402 *1:196 *1:395 1.162697438
403 *1:198 *1:397 1.162697438
404 *5:A *6:A 0.5813487188
405 *3:Y *4:Y 0.5813487188
406 *1:201 *1:400 1.162697438
407 *1:203 *1:402 1.162697438
408 *1:205 *1:404 1.162697438
409 *1:207 *1:406 1.162697438
410 *1:209 *1:408 1.162697438
411 *1:211 *1:410 1.162697438
412 *1:213 *1:412 1.162697438
413 *1:215 *1:414 1.162697438
414 *1:217 *1:416 1.162697438
415 *1:219 *1:418 1.162697438
416 *1:221 *1:420 1.162697438
417 *1:223 *1:422 1.162697438
418 *1:225 *1:424 1.162697438
419 *1:227 *1:426 1.162697438
420 *1:229 *1:428 1.162697438
421 *1:231 *1:430 1.162697438
422 *1:233 *1:432 1.162697438
423 *1:235 *1:434 1.162697438
424 *1:237 *1:436 1.162697438
425 *1:239 *1:438 1.162697438
426 *1:241 *1:440 1.162697438
427 *1:243 *1:442 1.162697438
428 *1:245 *1:444 1.162697438
429 *1:247 *1:446 1.162697438
430 *1:249 *1:448 1.162697438
431 *1:251 *1:450 1.162697438
432 *1:253 *1:452 1.162697438
433 *1:255 *1:454 1.162697438
434 *1:257 *1:456 1.162697438
435 *1:259 *1:458 1.162697438
436 *1:261 *1:460 1.162697438
437 *1:263 *1:462 1.162697438
438 *1:265 *1:464 1.162697438
439 *1:267 *1:466 1.162697438
440 *1:269 *1:468 1.162697438
441 *1:271 *1:470 1.162697438
442 *1:273 *1:472 1.162697438
443 *1:275 *1:474 1.162697438
444 *1:277 *1:476 1.162697438
445 *1:279 *1:478 1.162697438
446 *1:281 *1:480 1.162697438
447 *1:283 *1:482 1.162697438
448 *1:285 *1:484 1.162697438
449 *1:287 *1:486 1.162697438
450 *1:289 *1:488 1.162697438
451 *1:291 *1:490 1.162697438
452 *1:293 *1:492 1.162697438
453 *1:295 *1:494 1.162697438
454 *1:297 *1:496 1.162697438
455 *1:299 *1:498 1.162697438
456 *1:301 *1:500 1.162697438
457 *1:303 *1:502 1.162697438
458 *1:305 *1:504 1.162697438
459 *1:307 *1:506 1.162697438
460 *1:309 *1:508 1.162697438
461 *1:311 *1:510 1.162697438
462 *1:313 *1:512 1.162697438
463 *1:315 *1:514 1.162697438
464 *1:317 *1:516 1.162697438
465 *1:319 *1:518 1.162697438
466 *1:321 *1:520 1.162697438
467 *1:323 *1:522 1.162697438
468 *1:325 *1:524 1.162697438
469 *1:327 *1:526 1.162697438
470 *1:329 *1:528 1.162697438
471 *1:331 *1:530 1.162697438
472 *1:333 *1:532 1.162697438
473 *1:335 *1:534 1.162697438
474 *1:337 *1:536 1.162697438
475 *1:339 *1:538 1.162697438
476 *1:341 *1:540 1.162697438
477 *1:343 *1:542 1.162697438
478 *1:345 *1:544 1.162697438
479 *1:347 *1:546 1.162697438
480 *1:349 *1:548 1.162697438
481 *1:351 *1:550 1.162697438
482 *1:353 *1:552 1.162697438
483 *1:355 *1:554 1.162697438
484 *1:357 *1:556 1.162697438
485 *1:359 *1:558 1.162697438
486 *1:361 *1:560 1.162697438
487 *1:363 *1:562 1.162697438
488 *1:365 *1:564 1.162697438
489 *1:367 *1:566 1.162697438
490 *1:369 *1:568 1.162697438
491 *1:371 *1:570 1.162697438
492 *1:373 *1:572 1.162697438
493 *1:375 *1:574 1.162697438
494 *1:377 *1:576 1.162697438
495 *1:379 *1:578 1.162697438
496 *1:381 *1:580 1.162697438
497 *1:383 *1:582 1.162697438
498 *1:385 *1:584 1.162697438
499 *1:387 *1:586 1.162697438
500 *1:389 *1:588 1.162697438
501 *1:391 *1:590 1.162697438
502 *1:393 *1:592 1.162697438
503 *1:395 *1:594 1.162697438
504 *1:397 *1:596 1.162697438
505 *6:A *7:A 0.5813487188
*RES
1 *2:Y *1:1 0.335625
2 *1:2 *1:3 0.335625
3 *1:4 *1:5 0.335625
4 *1:6 *1:7 0.335625
5 *1:8 *1:9 0.335625
6 *1:10 *1:11 0.335625
7 *1:12 *1:13 0.335625
8 *1:14 *1:15 0.335625
9 *1:16 *1:17 0.335625
10 *1:18 *1:19 0.335625
11 *1:20 *1:21 0.335625
12 *1:22 *1:23 0.335625
13 *1:24 *1:25 0.335625
14 *1:26 *1:27 0.335625
15 *1:28 *1:29 0.335625
16 *1:30 *1:31 0.335625
17 *1:32 *1:33 0.335625
18 *1:34 *1:35 0.335625
19 *1:36 *1:37 0.335625
20 *1:38 *1:39 0.335625
21 *1:40 *1:41 0.335625
22 *1:42 *1:43 0.335625
23 *1:44 *1:45 0.335625
24 *1:46 *1:47 0.335625
25 *1:48 *1:49 0.335625
26 *1:50 *1:51 0.335625
27 *1:52 *1:53 0.335625
28 *1:54 *1:55 0.335625
29 *1:56 *1:57 0.335625
30 *1:58 *1:59 0.335625
31 *1:60 *1:61 0.335625
32 *1:62 *1:63 0.335625
33 *1:64 *1:65 0.335625
34 *1:66 *1:67 0.335625
35 *1:68 *1:69 0.335625
36 *1:70 *1:71 0.335625
37 *1:72 *1:73 0.335625
38 *1:74 *1:75 0.335625
39 *1:76 *1:77 0.335625
40 *1:78 *1:79 0.335625
41 *1:80 *1:81 0.335625
42 *1:82 *1:83 0.335625
43 *1:84 *1:85 0.335625
44 *1:86 *1:87 0.335625
45 *1:88 *1:89 0.335625
46 *1:90 *1:91 0.335625
47 *1:92 *1:93 0.335625
48 *1:94 *1:95 0.335625
49 *1:96 *1:97 0.335625
50 *1:98 *1:99 0.335625
51 *1:100 *1:101 0.335625
52 *1:102 *1:103 0.335625
53 *1:104 *1:105 0.335625
54 *1:106 *1:107 0.335625
55 *1:108 *1:109 0.335625
56 *1:110 *1:111 0.335625
57 *1:112 *1:113 0.335625
58 *1:114 *1:115 0.335625
59 *1:116 *1:117 0.335625
60 *1:118 *1:119 0.335625
61 *1:120 *1:121 0.335625
62 *1:122 *1:123 0.335625
63 *1:124 *1:125 0.335625
64 *1:126 *1:127 0.335625
65 *1:128 *1:129 0.335625
66 *1:130 *1:131 0.335625
67 *1:132 *1:133 0.335625
68 *1:134 *1:135 0.335625
69 *1:136 *1:137 0.335625
70 *1:138 *1:139 0.335625
71 *1:140 *1:141 0.335625
72 *1:142 *1:143 0.335625
73 *1:144 *1:145 0.335625
74 *1:146 *1:147 0.335625
75 *1:148 *1:149 0.335625
76 *1:150 *1:151 0.335625
77 *1:152 *1:153 0.335625
78 *1:154 *1:155 0.335625
79 *1:156 *1:157 0.335625
80 *1:158 *1:159 0.335625
81 *1:160 *1:161 0.335625
82 *1:162 *1:163 0.335625
83 *1:164 *1:165 0.335625
84 *1:166 *1:167 0.335625
85 *1:168 *1:169 0.335625
86 *1:170 *1:171 0.335625
87 *1:172 *1:173 0.335625
88 *1:174 *1:175 0.335625
89 *1:176 *1:177 0.335625
90 *1:178 *1:179 0.335625
91 *1:180 *1:181 0.335625
92 *1:182 *1:183 0.335625
93 *1:184 *1:185 0.335625
94 *1:186 *1:187 0.335625
95 *1:188 *1:189 0.335625
96 *1:190 *1:191 0.335625
97 *1:192 *1:193 0.335625
98 *1:194 *1:195 0.335625
99 *1:196 *1:197 0.335625
100 *1:198 *1:199 0.335625
101 *3:Y *1:200 0.335625
102 *1:201 *1:202 0.335625
103 *1:203 *1:204 0.335625
104 *1:205 *1:206 0.335625
105 *1:207 *1:208 0.335625
106 *1:209 *1:210 0.335625
107 *1:211 *1:212 0.335625
108 *1:213 *1:214 0.335625
109 *1:215 *1:216 0.335625
110 *1:217 *1:218 0.335625
111 *1:219 *1:220 0.335625
112 *1:221 *1:222 0.335625
113 *1:223 *1:224 0.335625
114 *1:225 *1:226 0.335625
115 *1:227 *1:228 0.335625
116 *1:229 *1:230 0.335625
117 *1:231 *1:232 0.335625
118 *1:233 *1:234 0.335625
119 *1:235 *1:236 0.335625
120 *1:237 *1:238 0.335625
121 *1:239 *1:240 0.335625
122 *1:241 *1:242 0.335625
123 *1:243 *1:244 0.335625
124 *1:245 *1:246 0.335625
125 *1:247 *1:248 0.335625
126 *1:249 *1:250 0.335625
127 *1:251 *1:252 0.335625
128 *1:253 *1:254 0.335625
129 *1:255 *1:256 0.335625
130 *1:257 *1:258 0.335625
131 *1:259 *1:260 0.335625
132 *1:261 *1:262 0.335625
133 *1:263 *1:264 0.335625
134 *1:265 *1:266 0.335625
135 *1:267 *1:268 0.335625
136 *1:269 *1:270 0.335625
137 *1:271 *1:272 0.335625
138 *1:273 *1:274 0.335625
139 *1:275 *1:276 0.335625
140 *1:277 *1:278 0.335625
141 *1:279 *1:280 0.335625
142 *1:281 *1:282 0.335625
143 *1:283 *1:284 0.335625
144 *1:285 *1:286 0.335625
145 *1:287 *1:288 0.335625
146 *1:289 *1:290 0.335625
147 *1:291 *1:292 0.335625
148 *1:293 *1:294 0.335625
149 *1:295 *1:296 0.335625
150 *1:297 *1:298 0.335625
151 *1:299 *1:300 0.335625
152 *1:301 *1:302 0.335625
153 *1:303 *1:304 0.335625
154 *1:305 *1:306 0.335625
155 *1:307 *1:308 0.335625
156 *1:309 *1:310 0.335625
157 *1:311 *1:312 0.335625
158 *1:313 *1:314 0.335625
159 *1:315 *1:316 0.335625
160 *1:317 *1:318 0.335625
161 *1:319 *1:320 0.335625
162 *1:321 *1:322 0.335625
163 *1:323 *1:324 0.335625
164 *1:325 *1:326 0.335625
165 *1:327 *1:328 0.335625
166 *1:329 *1:330 0.335625
167 *1:331 *1:332 0.335625
168 *1:333 *1:334 0.335625
169 *1:335 *1:336 0.335625
170 *1:337 *1:338 0.335625
171 *1:339 *1:340 0.335625
172 *1:341 *1:342 0.335625
173 *1:343 *1:344 0.335625
174 *1:345 *1:346 0.335625
175 *1:347 *1:348 0.335625
176 *1:349 *1:350 0.335625
177 *1:351 *1:352 0.335625
178 *1:353 *1:354 0.335625
179 *1:355 *1:356 0.335625
180 *1:357 *1:358 0.335625
181 *1:359 *1:360 0.335625
182 *1:361 *1:362 0.335625
183 *1:363 *1:364 0.335625
184 *1:365 *1:366 0.335625
185 *1:367 *1:368 0.335625
186 *1:369 *1:370 0.335625
187 *1:371 *1:372 0.335625
188 *1:373 *1:374 0.335625
189 *1:375 *1:376 0.335625
190 *1:377 *1:378 0.335625
191 *1:379 *1:380 0.335625
192 *1:381 *1:382 0.335625
193 *1:383 *1:384 0.335625
194 *1:385 *1:386 0.335625
195 *1:387 *1:388 0.335625
196 *1:389 *1:390 0.335625
197 *1:391 *1:392 0.335625
198 *1:393 *1:394 0.335625
199 *1:395 *1:396 0.335625
200 *1:397 *1:398 0.335625
201 *4:Y *1:399 0.335625
202 *1:400 *1:401 0.335625
203 *1:402 *1:403 0.335625
204 *1:404 *1:405 0.335625
205 *1:406 *1:407 0.335625
206 *1:408 *1:409 0.335625
207 *1:410 *1:411 0.335625
208 *1:412 *1:413 0.335625
209 *1:414 *1:415 0.335625
210 *1:416 *1:417 0.335625
211 *1:418 *1:419 0.335625
212 *1:420 *1:421 0.335625
213 *1:422 *1:423 0.335625
214 *1:424 *1:425 0.335625
215 *1:426 *1:427 0.335625
216 *1:428 *1:429 0.335625
217 *1:430 *1:431 0.335625
218 *1:432 *1:433 0.335625
219 *1:434 *1:435 0.335625
220 *1:436 *1:437 0.335625
221 *1:438 *1:439 0.335625
222 *1:440 *1:441 0.335625
223 *1:442 *1:443 0.335625
224 *1:444 *1:445 0.335625
225 *1:446 *1:447 0.335625
226 *1:448 *1:449 0.335625
227 *1:450 *1:451 0.335625
228 *1:452 *1:453 0.335625
229 *1:454 *1:455 0.335625
230 *1:456 *1:457 0.335625
231 *1:458 *1:459 0.335625
232 *1:460 *1:461 0.335625
233 *1:462 *1:463 0.335625
234 *1:464 *1:465 0.335625
235 *1:466 *1:467 0.335625
236 *1:468 *1:469 0.335625
237 *1:470 *1:471 0.335625
238 *1:472 *1:473 0.335625
239 *1:474 *1:475 0.335625
240 *1:476 *1:477 0.335625
241 *1:478 *1:479 0.335625
242 *1:480 *1:481 0.335625
243 *1:482 *1:483 0.335625
244 *1:484 *1:485 0.335625
245 *1:486 *1:487 0.335625
246 *1:488 *1:489 0.335625
247 *1:490 *1:491 0.335625
248 *1:492 *1:493 0.335625
249 *1:494 *1:495 0.335625
250 *1:496 *1:497 0.335625
251 *1:498 *1:499 0.335625
252 *1:500 *1:501 0.335625
253 *1:502 *1:503 0.335625
254 *1:504 *1:505 0.335625
255 *1:506 *1:507 0.335625
256 *1:508 *1:509 0.335625
257 *1:510 *1:511 0.335625
258 *1:512 *1:513 0.335625
259 *1:514 *1:515 0.335625
260 *1:516 *1:517 0.335625
261 *1:518 *1:519 0.335625
262 *1:520 *1:521 0.335625
263 *1:522 *1:523 0.335625
264 *1:524 *1:525 0.335625
265 *1:526 *1:527 0.335625
266 *1:528 *1:529 0.335625
267 *1:530 *1:531 0.335625
268 *1:532 *1:533 0.335625
269 *1:534 *1:535 0.335625
270 *1:536 *1:537 0.335625
271 *1:538 *1:539 0.335625
272 *1:540 *1:541 0.335625
273 *1:542 *1:543 0.335625
274 *1:544 *1:545 0.335625
275 *1:546 *1:547 0.335625
276 *1:548 *1:549 0.335625
277 *1:550 *1:551 0.335625
278 *1:552 *1:553 0.335625
279 *1:554 *1:555 0.335625
280 *1:556 *1:557 0.335625
281 *1:558 *1:559 0.335625
282 *1:560 *1:561 0.335625
283 *1:562 *1:563 0.335625
284 *1:564 *1:565 0.335625
285 *1:566 *1:567 0.335625
286 *1:568 *1:569 0.335625
287 *1:570 *1:571 0.335625
288 *1:572 *1:573 0.335625
289 *1:574 *1:575 0.335625
290 *1:576 *1:577 0.335625
291 *1:578 *1:579 0.335625
292 *1:580 *1:581 0.335625
293 *1:582 *1:583 0.335625
294 *1:584 *1:585 0.335625
295 *1:586 *1:587 0.335625
296 *1:588 *1:589 0.335625
297 *1:590 *1:591 0.335625
298 *1:592 *1:593 0.335625
299 *1:594 *1:595 0.335625
300 *1:596 *1:597 0.335625
*INDUC
1 *1:1 *1:2 0.00000000002243149605
2 *1:3 *1:4 0.00000000002243149605
3 *1:5 *1:6 0.00000000002243149605
4 *1:7 *1:8 0.00000000002243149605
5 *1:9 *1:10 0.00000000002243149605
6 *1:11 *1:12 0.00000000002243149605
7 *1:13 *1:14 0.00000000002243149605
8 *1:15 *1:16 0.00000000002243149605
9 *1:17 *1:18 0.00000000002243149605
10 *1:19 *1:20 0.00000000002243149605
11 *1:21 *1:22 0.00000000002243149605
12 *1:23 *1:24 0.00000000002243149605
13 *1:25 *1:26 0.00000000002243149605
14 *1:27 *1:28 0.00000000002243149605
15 *1:29 *1:30 0.00000000002243149605
16 *1:31 *1:32 0.00000000002243149605
17 *1:33 *1:34 0.00000000002243149605
18 *1:35 *1:36 0.00000000002243149605
19 *1:37 *1:38 0.00000000002243149605
20 *1:39 *1:40 0.00000000002243149605
21 *1:41 *1:42 0.00000000002243149605
22 *1:43 *1:44 0.00000000002243149605
23 *1:45 *1:46 0.00000000002243149605
24 *1:47 *1:48 0.00000000002243149605
25 *1:49 *1:50 0.00000000002243149605
26 *1:51 *1:52 0.00000000002243149605
27 *1:53 *1:54 0.00000000002243149605
28 *1:55 *1:56 0.00000000002243149605
29 *1:57 *1:58 0.00000000002243149605
30 *1:59 *1:60 0.00000000002243149605
31 *1:61 *1:62 0.00000000002243149605
32 *1:63 *1:64 0.00000000002243149605
33 *1:65 *1:66 0.00000000002243149605
34 *1:67 *1:68 0.00000000002243149605
35 *1:69 *1:70 0.00000000002243149605
36 *1:71 *1:72 0.00000000002243149605
37 *1:73 *1:74 0.00000000002243149605
38 *1:75 *1:76 0.00000000002243149605
39 *1:77 *1:78 0.00000000002243149605
40 *1:79 *1:80 0.00000000002243149605
41 *1:81 *1:82 0.00000000002243149605
42 *1:83 *1:84 0.00000000002243149605
43 *1:85 *1:86 0.00000000002243149605
44 *1:87 *1:88 0.00000000002243149605
45 *1:89 *1:90 0.00000000002243149605
46 *1:91 *1:92 0.00000000002243149605
47 *1:93 *1:94 0.00000000002243149605
48 *1:95 *1:96 0.00000000002243149605
49 *1:97 *1:98 0.00000000002243149605
50 *1:99 *1:100 0.00000000002243149605
51 *1:101 *1:102 0.00000000002243149605
52 *1:103 *1:104 0.00000000002243149605
53 *1:105 *1:106 0.00000000002243149605
54 *1:107 *1:108 0.00000000002243149605
55 *1:109 *1:110 0.00000000002243149605
56 *1:111 *1:112 0.00000000002243149605
57 *1:113 *1:114 0.00000000002243149605
58 *1:115 *1:116 0.00000000002243149605
59 *1:117 *1:118 0.00000000002243149605
60 *1:119 *1:120 0.00000000002243149605
61 *1:121 *1:122 0.00000000002243149605
62 *1:123 *1:124 0.00000000002243149605
63 *1:125 *1:126 0.00000000002243149605
64 *1:127 *1:128 0.00000000002243149605
65 *1:129 *1:130 0.00000000002243149605
66 *1:131 *1:132 0.00000000002243149605
67 *1:133 *1:134 0.00000000002243149605
68 *1:135 *1:136 0.00000000002243149605
69 *1:137 *1:138 0.00000000002243149605
70 *1:139 *1:140 0.00000000002243149605
71 *1:141 *1:142 0.00000000002243149605
72 *1:143 *1:144 0.00000000002243149605
73 *1:145 *1:146 0.00000000002243149605
74 *1:147 *1:148 0.00000000002243149605
75 *1:149 *1:150 0.00000000002243149605
76 *1:151 *1:152 0.00000000002243149605
77 *1:153 *1:154 0.00000000002243149605
78 *1:155 *1:156 0.00000000002243149605
79 *1:157 *1:158 0.00000000002243149605
80 *1:159 *1:160 0.00000000002243149605
81 *1:161 *1:162 0.00000000002243149605
82 *1:163 *1:164 0.00000000002243149605
83 *1:165 *1:166 0.00000000002243149605
84 *1:167 *1:168 0.00000000002243149605
85 *1:169 *1:170 0.00000000002243149605
86 *1:171 *1:172 0.00000000002243149605
87 *1:173 *1:174 0.00000000002243149605
88 *1:175 *1:176 0.00000000002243149605
89 *1:177 *1:178 0.00000000002243149605
90 *1:179 *1:180 0.00000000002243149605
91 *1:181 *1:182 0.00000000002243149605
92 *1:183 *1:184 0.00000000002243149605
93 *1:185 *1:186 0.00000000002243149605
94 *1:187 *1:188 0.00000000002243149605
95 *1:189 *1:190 0.00000000002243149605
96 *1:191 *1:192 0.00000000002243149605
97 *1:193 *1:194 0.00000000002243149605
98 *1:195 *1:196 0.00000000002243149605
99 *1:197 *1:198 0.00000000002243149605
100 *1:199 *5:A 0.00000000002243149605
101 *1:200 *1:201 0.00000000002243149605
102 *1:202 *1:203 0.00000000002243149605
103 *1:204 *1:205 0.00000000002243149605
104 *1:206 *1:207 0.00000000002243149605
105 *1:208 *1:209 0.00000000002243149605
106 *1:210 *1:211 0.00000000002243149605
107 *1:212 *1:213 0.00000000002243149605
108 *1:214 *1:215 0.00000000002243149605
109 *1:216 *1:217 0.00000000002243149605
110 *1:218 *1:219 0.00000000002243149605
111 *1:220 *1:221 0.00000000002243149605
112 *1:222 *1:223 0.00000000002243149605
113 *1:224 *1:225 0.00000000002243149605
114 *1:226 *1:227 0.00000000002243149605
115 *1:228 *1:229 0.00000000002243149605
116 *1:230 *1:231 0.00000000002243149605
117 *1:232 *1:233 0.00000000002243149605
118 *1:234 *1:235 0.00000000002243149605
119 *1:236 *1:237 0.00000000002243149605
120 *1:238 *1:239 0.00000000002243149605
121 *1:240 *1:241 0.00000000002243149605
122 *1:242 *1:243 0.00000000002243149605
123 *1:244 *1:245 0.00000000002243149605
124 *1:246 *1:247 0.00000000002243149605
125 *1:248 *1:249 0.00000000002243149605
126 *1:250 *1:251 0.00000000002243149605
127 *1:252 *1:253 0.00000000002243149605
128 *1:254 *1:255 0.00000000002243149605
129 *1:256 *1:257 0.00000000002243149605
130 *1:258 *1:259 0.00000000002243149605
131 *1:260 *1:261 0.00000000002243149605
132 *1:262 *1:263 0.00000000002243149605
133 *1:264 *1:265 0.00000000002243149605
134 *1:266 *1:267 0.00000000002243149605
135 *1:268 *1:269 0.00000000002243149605
136 *1:270 *1:271 0.00000000002243149605
137 *1:272 *1:273 0.00000000002243149605
138 *1:274 *1:275 0.00000000002243149605
139 *1:276 *1:277 0.00000000002243149605
140 *1:278 *1:279 0.00000000002243149605
141 *1:280 *1:281 0.00000000002243149605
142 *1:282 *1:283 0.00000000002243149605
143 *1:284 *1:285 0.00000000002243149605
144 *1:286 *1:287 0.00000000002243149605
145 *1:288 *1:289 0.00000000002243149605
146 *1:290 *1:291 0.00000000002243149605
147 *1:292 *1:293 0.00000000002243149605
148 *1:294 *1:295 0.00000000002243149605
149 *1:296 *1:297 0.00000000002243149605
150 *1:298 *1:299 0.00000000002243149605
151 *1:300 *1:301 0.00000000002243149605
152 *1:302 *1:303 0.00000000002243149605
153 *1:304 *1:305 0.00000000002243149605
154 *1:306 *1:307 0.00000000002243149605
155 *1:308 *1:309 0.00000000002243149605
156 *1:310 *1:311 0.00000000002243149605
157 *1:312 *1:313 0.00000000002243149605
158 *1:314 *1:315 0.00000000002243149605
159 *1:316 *1:317 0.00000000002243149605
160 *1:318 *1:319 0.00000000002243149605
161 *1:320 *1:321 0.00000000002243149605
162 *1:322 *1:323 0.00000000002243149605
163 *1:324 *1:325 0.00000000002243149605
164 *1:326 *1:327 0.00000000002243149605
165 *1:328 *1:329 0.00000000002243149605
166 *1:330 *1:331 0.00000000002243149605
167 *1:332 *1:333 0.00000000002243149605
168 *1:334 *1:335 0.00000000002243149605
169 *1:336 *1:337 0.00000000002243149605
170 *1:338 *1:339 0.00000000002243149605
171 *1:340 *1:341 0.00000000002243149605
172 *1:342 *1:343 0.00000000002243149605
173 *1:344 *1:345 0.00000000002243149605
174 *1:346 *1:347 0.00000000002243149605
175 *1:348 *1:349 0.00000000002243149605
176 *1:350 *1:351 0.00000000002243149605
177 *1:352 *1:353 0.00000000002243149605
178 *1:354 *1:355 0.00000000002243149605
179 *1:356 *1:357 0.00000000002243149605
180 *1:358 *1:359 0.00000000002243149605
181 *1:360 *1:361 0.00000000002243149605
182 *1:362 *1:363 0.00000000002243149605
183 *1:364 *1:365 0.00000000002243149605
184 *1:366 *1:367 0.00000000002243149605
185 *1:368 *1:369 0.00000000002243149605
186 *1:370 *1:371 0.00000000002243149605
187 *1:372 *1:373 0.00000000002243149605
188 *1:374 *1:375 0.00000000002243149605
189 *1:376 *1:377 0.00000000002243149605
190 *1:378 *1:379 0.00000000002243149605
191 *1:380 *1:381 0.00000000002243149605
192 *1:382 *1:383 0.00000000002243149605
193 *1:384 *1:385 0.00000000002243149605
194 *1:386 *1:387 0.00000000002243149605
195 *1:388 *1:389 0.00000000002243149605
196 *1:390 *1:391 0.00000000002243149605
197 *1:392 *1:393 0.00000000002243149605
198 *1:394 *1:395 0.00000000002243149605
199 *1:396 *1:397 0.00000000002243149605
200 *1:398 *6:A 0.00000000002243149605
201 *1:399 *1:400 0.00000000002243149605
202 *1:401 *1:402 0.00000000002243149605
203 *1:403 *1:404 0.00000000002243149605
204 *1:405 *1:406 0.00000000002243149605
205 *1:407 *1:408 0.00000000002243149605
206 *1:409 *1:410 0.00000000002243149605
207 *1:411 *1:412 0.00000000002243149605
208 *1:413 *1:414 0.00000000002243149605
209 *1:415 *1:416 0.00000000002243149605
210 *1:417 *1:418 0.00000000002243149605
211 *1:419 *1:420 0.00000000002243149605
212 *1:421 *1:422 0.00000000002243149605
213 *1:423 *1:424 0.00000000002243149605
214 *1:425 *1:426 0.00000000002243149605
215 *1:427 *1:428 0.00000000002243149605
216 *1:429 *1:430 0.00000000002243149605
217 *1:431 *1:432 0.00000000002243149605
218 *1:433 *1:434 0.00000000002243149605
219 *1:435 *1:436 0.00000000002243149605
220 *1:437 *1:438 0.00000000002243149605
221 *1:439 *1:440 0.00000000002243149605
222 *1:441 *1:442 0.00000000002243149605
223 *1:443 *1:444 0.00000000002243149605
224 *1:445 *1:446 0.00000000002243149605
225 *1:447 *1:448 0.00000000002243149605
226 *1:449 *1:450 0.00000000002243149605
227 *1:451 *1:452 0.00000000002243149605
228 *1:453 *1:454 0.00000000002243149605
229 *1:455 *1:456 0.00000000002243149605
230 *1:457 *1:458 0.00000000002243149605
231 *1:459 *1:460 0.00000000002243149605
232 *1:461 *1:462 0.00000000002243149605
233 *1:463 *1:464 0.00000000002243149605
234 *1:465 *1:466 0.00000000002243149605
235 *1:467 *1:468 0.00000000002243149605
236 *1:469 *1:470 0.00000000002243149605
237 *1:471 *1:472 0.00000000002243149605
238 *1:473 *1:474 0.00000000002243149605
239 *1:475 *1:476 0.00000000002243149605
240 *1:477 *1:478 0.00000000002243149605
241 *1:479 *1:480 0.00000000002243149605
242 *1:481 *1:482 0.00000000002243149605
243 *1:483 *1:484 0.00000000002243149605
244 *1:485 *1:486 0.00000000002243149605
245 *1:487 *1:488 0.00000000002243149605
246 *1:489 *1:490 0.00000000002243149605
247 *1:491 *1:492 0.00000000002243149605
248 *1:493 *1:494 0.00000000002243149605
249 *1:495 *1:496 0.00000000002243149605
250 *1:497 *1:498 0.00000000002243149605
251 *1:499 *1:500 0.00000000002243149605
252 *1:501 *1:502 0.00000000002243149605
253 *1:503 *1:504 0.00000000002243149605
254 *1:505 *1:506 0.00000000002243149605
255 *1:507 *1:508 0.00000000002243149605
256 *1:509 *1:510 0.00000000002243149605
257 *1:511 *1:512 0.00000000002243149605
258 *1:513 *1:514 0.00000000002243149605
259 *1:515 *1:516 0.00000000002243149605
260 *1:517 *1:518 0.00000000002243149605
261 *1:519 *1:520 0.00000000002243149605
262 *1:521 *1:522 0.00000000002243149605
263 *1:523 *1:524 0.00000000002243149605
264 *1:525 *1:526 0.00000000002243149605
265 *1:527 *1:528 0.00000000002243149605
266 *1:529 *1:530 0.00000000002243149605
267 *1:531 *1:532 0.00000000002243149605
268 *1:533 *1:534 0.00000000002243149605
269 *1:535 *1:536 0.00000000002243149605
270 *1:537 *1:538 0.00000000002243149605
271 *1:539 *1:540 0.00000000002243149605
272 *1:541 *1:542 0.00000000002243149605
273 *1:543 *1:544 0.00000000002243149605
274 *1:545 *1:546 0.00000000002243149605
275 *1:547 *1:548 0.00000000002243149605
276 *1:549 *1:550 0.00000000002243149605
277 *1:551 *1:552 0.00000000002243149605
278 *1:553 *1:554 0.00000000002243149605
279 *1:555 *1:556 0.00000000002243149605
280 *1:557 *1:558 0.00000000002243149605
281 *1:559 *1:560 0.00000000002243149605
282 *1:561 *1:562 0.00000000002243149605
283 *1:563 *1:564 0.00000000002243149605
284 *1:565 *1:566 0.00000000002243149605
285 *1:567 *1:568 0.00000000002243149605
286 *1:569 *1:570 0.00000000002243149605
287 *1:571 *1:572 0.00000000002243149605
288 *1:573 *1:574 0.00000000002243149605
289 *1:575 *1:576 0.00000000002243149605
290 *1:577 *1:578 0.00000000002243149605
291 *1:579 *1:580 0.00000000002243149605
292 *1:581 *1:582 0.00000000002243149605
293 *1:583 *1:584 0.00000000002243149605
294 *1:585 *1:586 0.00000000002243149605
295 *1:587 *1:588 0.00000000002243149605
296 *1:589 *1:590 0.00000000002243149605
297 *1:591 *1:592 0.00000000002243149605
298 *1:593 *1:594 0.00000000002243149605
299 *1:595 *1:596 0.00000000002243149605
300 *1:597 *7:A 0.00000000002243149605
*END
