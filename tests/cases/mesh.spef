*SPEF "IEEE 1481-1998"
*DESIGN "mesh"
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
*1 mesh
*2 drv
*3 s1
*4 s2
*5 s3

*D_NET *1 438.7845759
*CONN
*I *2:Y O
*I *3:A I
*I *4:A I
*I *5:A I
*CAP
1 *2:Y 0.42371488
2 *1:1 0.38944961
3 *1:2 0.84742976
4 *1:3 0.84742976
5 *1:4 0.38944961
6 *1:5 0.84742976
7 *1:6 0.84742976
8 *1:7 0.38944961
9 *1:8 0.84742976
10 *1:9 0.84742976
11 *1:10 0.38944961
12 *1:11 0.84742976
13 *1:12 0.84742976
14 *1:13 0.38944961
15 *1:14 0.84742976
16 *1:15 0.84742976
17 *1:16 0.38944961
18 *1:17 0.84742976
19 *1:18 0.84742976
20 *1:19 0.38944961
21 *1:20 0.84742976
22 *1:21 0.84742976
23 *1:22 0.38944961
24 *1:23 0.84742976
25 *1:24 0.84742976
26 *1:25 0.38944961
27 *1:26 0.84742976
28 *1:27 0.84742976
29 *1:28 0.38944961
30 *1:29 0.84742976
31 *1:30 0.84742976
32 *1:31 0.38944961
33 *1:32 0.84742976
34 *1:33 0.84742976
35 *1:34 0.38944961
36 *1:35 0.84742976
37 *1:36 0.84742976
38 *1:37 0.38944961
39 *1:38 0.84742976
40 *1:39 0.84742976
41 *1:40 0.38944961
42 *1:41 0.84742976
43 *1:42 0.84742976
44 *1:43 0.38944961
45 *1:44 0.84742976
46 *1:45 0.84742976
47 *1:46 0.38944961
48 *1:47 0.84742976
49 *1:48 0.84742976
50 *1:49 0.38944961
51 *1:50 0.84742976
52 *1:51 0.84742976
53 *1:52 0.38944961
54 *1:53 0.84742976
55 *1:54 0.84742976
56 *1:55 0.38944961
57 *1:56 0.84742976
58 *1:57 0.84742976
59 *1:58 0.38944961
60 *1:59 0.84742976
61 *1:60 0.84742976
62 *1:61 0.38944961
63 *1:62 0.84742976
64 *1:63 0.84742976
65 *1:64 0.38944961
66 *1:65 0.84742976
67 *1:66 0.84742976
68 *1:67 0.38944961
69 *1:68 0.84742976
70 *1:69 0.84742976
71 *1:70 0.38944961
72 *1:71 0.84742976
73 *1:72 0.42371488
74 *1:73 0.38944961
75 *1:74 0.77889922
76 *1:75 0.77889922
77 *1:76 0.42371488
78 *1:77 0.84742976
79 *1:78 0.84742976
80 *1:79 0.77889922
81 *1:80 0.77889922
82 *1:81 0.84742976
83 *3:A 0.84742976
84 *1:82 0.77889922
85 *1:83 0.77889922
86 *1:84 0.84742976
87 *1:85 0.84742976
88 *1:86 0.77889922
89 *1:87 0.77889922
90 *1:88 0.84742976
91 *1:89 0.84742976
92 *1:90 0.77889922
93 *1:91 0.77889922
94 *1:92 0.84742976
95 *1:93 0.84742976
96 *1:94 0.77889922
97 *1:95 0.77889922
98 *1:96 0.84742976
99 *1:97 0.84742976
100 *1:98 0.77889922
101 *1:99 0.77889922
102 *1:100 0.84742976
103 *1:101 0.84742976
104 *1:102 0.77889922
105 *1:103 0.77889922
106 *1:104 0.84742976
107 *1:105 0.84742976
108 *1:106 0.77889922
109 *1:107 0.77889922
110 *1:108 0.84742976
111 *1:109 0.84742976
112 *1:110 0.77889922
113 *1:111 0.77889922
114 *1:112 0.84742976
115 *1:113 0.84742976
116 *1:114 0.77889922
117 *1:115 0.77889922
118 *1:116 0.84742976
119 *1:117 0.84742976
120 *1:118 0.77889922
121 *1:119 0.77889922
122 *1:120 0.84742976
123 *1:121 0.84742976
124 *1:122 0.77889922
125 *1:123 0.77889922
126 *1:124 0.84742976
127 *1:125 0.84742976
128 *1:126 0.77889922
129 *1:127 0.77889922
130 *1:128 0.84742976
131 *1:129 0.84742976
132 *1:130 0.77889922
133 *1:131 0.77889922
134 *1:132 0.84742976
135 *1:133 0.84742976
136 *1:134 0.77889922
137 *1:135 0.77889922
138 *1:136 0.84742976
139 *1:137 0.84742976
140 *1:138 0.77889922
141 *1:139 0.77889922
142 *1:140 0.84742976
143 *1:141 0.84742976
144 *1:142 0.77889922
145 *1:143 0.77889922
146 *1:144 0.84742976
147 *1:145 0.84742976
148 *1:146 0.77889922
149 *1:147 0.77889922
150 *1:148 0.84742976
151 *1:149 0.84742976
152 *1:150 0.77889922
153 *1:151 0.77889922
154 *1:152 0.84742976
155 *1:153 0.84742976
156 *1:154 0.77889922
157 *1:155 0.77889922
158 *1:156 0.84742976
159 *1:157 0.84742976
160 *1:158 0.77889922
161 *1:159 0.77889922
162 *1:160 0.84742976
163 *1:161 0.84742976
164 *1:162 0.77889922
165 *1:163 0.77889922
166 *1:164 0.84742976
167 *1:165 0.84742976
168 *1:166 0.77889922
169 *1:167 0.77889922
170 *1:168 0.84742976
171 *1:169 0.42371488
172 *1:170 0.77889922
173 *1:171 0.77889922
174 *1:172 0.77889922
175 *1:173 0.77889922
176 *1:174 0.42371488
177 *1:175 0.84742976
178 *1:176 0.84742976
179 *1:177 0.77889922
180 *1:178 0.77889922
181 *1:179 0.84742976
182 *1:180 0.84742976
183 *1:181 0.77889922
184 *1:182 0.77889922
185 *1:183 0.84742976
186 *1:184 0.84742976
187 *1:185 0.77889922
188 *1:186 0.77889922
189 *1:187 0.84742976
190 *1:188 0.84742976
191 *1:189 0.77889922
192 *1:190 0.77889922
193 *1:191 0.84742976
194 *1:192 0.84742976
195 *1:193 0.77889922
196 *1:194 0.77889922
197 *1:195 0.84742976
198 *1:196 0.84742976
199 *1:197 0.77889922
200 *1:198 0.77889922
201 *1:199 0.84742976
202 *1:200 0.84742976
203 *1:201 0.77889922
204 *1:202 0.77889922
205 *1:203 0.84742976
206 *4:A 0.84742976
207 *1:204 0.77889922
208 *1:205 0.77889922
209 *1:206 0.84742976
210 *1:207 0.84742976
211 *1:208 0.77889922
212 *1:209 0.77889922
213 *1:210 0.84742976
214 *1:211 0.84742976
215 *1:212 0.77889922
216 *1:213 0.77889922
217 *1:214 0.84742976
218 *1:215 0.84742976
219 *1:216 0.77889922
220 *1:217 0.77889922
221 *1:218 0.84742976
222 *1:219 0.84742976
223 *1:220 0.77889922
224 *1:221 0.77889922
225 *1:222 0.84742976
226 *1:223 0.84742976
227 *1:224 0.77889922
228 *1:225 0.77889922
229 *1:226 0.84742976
230 *1:227 0.84742976
231 *1:228 0.77889922
232 *1:229 0.77889922
233 *1:230 0.84742976
234 *1:231 0.84742976
235 *1:232 0.77889922
236 *1:233 0.77889922
237 *1:234 0.84742976
238 *1:235 0.84742976
239 *1:236 0.77889922
240 *1:237 0.77889922
241 *1:238 0.84742976
242 *1:239 0.84742976
243 *1:240 0.77889922
244 *1:241 0.77889922
245 *1:242 0.84742976
246 *1:243 0.84742976
247 *1:244 0.77889922
248 *1:245 0.77889922
249 *1:246 0.84742976
250 *1:247 0.84742976
251 *1:248 0.77889922
252 *1:249 0.77889922
253 *1:250 0.84742976
254 *1:251 0.84742976
255 *1:252 0.77889922
256 *1:253 0.77889922
257 *1:254 0.84742976
258 *1:255 0.84742976
259 *1:256 0.77889922
260 *1:257 0.77889922
261 *1:258 0.84742976
262 *1:259 0.84742976
263 *1:260 0.77889922
264 *1:261 0.77889922
265 *1:262 0.84742976
266 *1:263 0.84742976
267 *1:264 0.77889922
268 *1:265 0.77889922
269 *1:266 0.84742976
270 *1:267 0.42371488
271 *1:268 0.77889922
272 *1:269 0.77889922
273 *1:270 0.77889922
274 *1:271 0.77889922
275 *1:272 0.42371488
276 *1:273 0.84742976
277 *1:274 0.84742976
278 *1:275 0.77889922
279 *1:276 0.77889922
280 *1:277 0.84742976
281 *1:278 0.84742976
282 *1:279 0.77889922
283 *1:280 0.77889922
284 *1:281 0.84742976
285 *1:282 0.84742976
286 *1:283 0.77889922
287 *1:284 0.77889922
288 *1:285 0.84742976
289 *1:286 0.84742976
290 *1:287 0.77889922
291 *1:288 0.77889922
292 *1:289 0.84742976
293 *1:290 0.84742976
294 *1:291 0.77889922
295 *1:292 0.77889922
296 *1:293 0.84742976
297 *1:294 0.84742976
298 *1:295 0.77889922
299 *1:296 0.77889922
300 *1:297 0.84742976
301 *1:298 0.84742976
302 *1:299 0.77889922
303 *1:300 0.77889922
304 *1:301 0.84742976
305 *1:302 0.84742976
306 *1:303 0.77889922
307 *1:304 0.77889922
308 *1:305 0.84742976
309 *1:306 0.84742976
310 *1:307 0.77889922
311 *1:308 0.77889922
312 *1:309 0.84742976
313 *1:310 0.84742976
314 *1:311 0.77889922
315 *1:312 0.77889922
316 *1:313 0.84742976
317 *1:314 0.84742976
318 *1:315 0.77889922
319 *1:316 0.77889922
320 *1:317 0.84742976
321 *1:318 0.84742976
322 *1:319 0.77889922
323 *1:320 0.77889922
324 *1:321 0.84742976
325 *1:322 0.84742976
326 *1:323 0.77889922
327 *1:324 0.77889922
328 *1:325 0.84742976
329 *1:326 0.84742976
330 *1:327 0.77889922
331 *1:328 0.77889922
332 *1:329 0.84742976
333 *1:330 0.84742976
334 *1:331 0.77889922
335 *1:332 0.77889922
336 *1:333 0.84742976
337 *1:334 0.84742976
338 *1:335 0.77889922
339 *1:336 0.77889922
340 *1:337 0.84742976
341 *1:338 0.84742976
342 *1:339 0.77889922
343 *1:340 0.77889922
344 *1:341 0.84742976
345 *1:342 0.84742976
346 *1:343 0.77889922
347 *1:344 0.77889922
348 *1:345 0.84742976
349 *1:346 0.84742976
350 *1:347 0.77889922
351 *1:348 0.77889922
352 *1:349 0.84742976
353 *1:350 0.84742976
354 *1:351 0.77889922
355 *1:352 0.77889922
356 *1:353 0.84742976
357 *1:354 0.84742976
358 *1:355 0.77889922
359 *1:356 0.77889922
360 *1:357 0.84742976
361 *1:358 0.84742976
362 *1:359 0.77889922
363 *1:360 0.77889922
364 *1:361 0.84742976
365 *1:362 0.84742976
366 *1:363 0.77889922
367 *1:364 0.77889922
368 *1:365 0.84742976
369 *1:366 0.42371488
370 *1:367 0.77889922
371 *1:368 0.77889922
372 *1:369 0.77889922
373 *1:370 0.77889922
374 *1:371 0.42371488
375 *1:372 0.84742976
376 *1:373 0.84742976
377 *1:374 0.77889922
378 *1:375 0.77889922
379 *1:376 0.84742976
380 *1:377 0.84742976
381 *1:378 0.77889922
382 *1:379 0.77889922
383 *1:380 0.84742976
384 *1:381 0.84742976
385 *1:382 0.77889922
386 *1:383 0.77889922
387 *1:384 0.84742976
388 *1:385 0.84742976
389 *1:386 0.77889922
390 *1:387 0.77889922
391 *1:388 0.84742976
392 *1:389 0.84742976
393 *1:390 0.77889922
394 *1:391 0.77889922
395 *1:392 0.84742976
396 *1:393 0.84742976
397 *1:394 0.77889922
398 *1:395 0.77889922
399 *1:396 0.84742976
400 *1:397 0.84742976
401 *1:398 0.77889922
402 *1:399 0.77889922
403 *1:400 0.84742976
404 *1:401 0.84742976
405 *1:402 0.77889922
406 *1:403 0.77889922
407 *1:404 0.84742976
408 *1:405 0.84742976
409 *1:406 0.77889922
410 *1:407 0.77889922
411 *1:408 0.84742976
412 *1:409 0.84742976
413 *1:410 0.77889922
414 *1:411 0.77889922
415 *1:412 0.84742976
416 *1:413 0.84742976
417 *1:414 0.77889922
418 *1:415 0.77889922
419 *1:416 0.84742976
420 *1:417 0.84742976
421 *1:418 0.77889922
422 *1:419 0.77889922
423 *1:420 0.84742976
424 *1:421 0.84742976
425 *1:422 0.77889922
426 *1:423 0.77889922
427 *1:424 0.84742976
428 *1:425 0.84742976
429 *1:426 0.77889922
430 *1:427 0.77889922
431 *1:428 0.84742976
432 *1:429 0.84742976
433 *1:430 0.77889922
434 *1:431 0.77889922
435 *1:432 0.84742976
436 *1:433 0.84742976
437 *1:434 0.77889922
438 *1:435 0.77889922
439 *1:436 0.84742976
440 *1:437 0.84742976
441 *1:438 0.77889922
442 *1:439 0.77889922
443 *1:440 0.84742976
444 *1:441 0.84742976
445 *1:442 0.77889922
446 *1:443 0.77889922
447 *1:444 0.84742976
448 *1:445 0.84742976
449 *1:446 0.77889922
450 *1:447 0.77889922
451 *1:448 0.84742976
452 *1:449 0.84742976
453 *1:450 0.77889922
454 *1:451 0.77889922
455 *1:452 0.84742976
456 *1:453 0.84742976
457 *1:454 0.77889922
458 *1:455 0.77889922
459 *1:456 0.84742976
460 *1:457 0.84742976
461 *1:458 0.77889922
462 *1:459 0.77889922
463 *1:460 0.84742976
464 *1:461 0.84742976
465 *1:462 0.77889922
466 *1:463 0.77889922
467 *1:464 0.84742976
468 *1:465 0.42371488
469 *1:466 0.77889922
470 *1:467 0.77889922
471 *1:468 0.77889922
472 *1:469 0.38944961
473 *1:470 0.42371488
474 *1:471 0.84742976
475 *1:472 0.84742976
476 *1:473 0.38944961
477 *1:474 0.77889922
478 *1:475 0.84742976
479 *1:476 0.84742976
480 *1:477 0.38944961
481 *1:478 0.77889922
482 *1:479 0.84742976
483 *1:480 0.84742976
484 *1:481 0.38944961
485 *1:482 0.77889922
486 *1:483 0.84742976
487 *1:484 0.84742976
488 *1:485 0.38944961
489 *1:486 0.77889922
490 *1:487 0.84742976
491 *1:488 0.84742976
492 *1:489 0.38944961
493 *1:490 0.77889922
494 *1:491 0.84742976
495 *1:492 0.84742976
496 *1:493 0.38944961
497 *1:494 0.77889922
498 *1:495 0.84742976
499 *1:496 0.84742976
500 *1:497 0.38944961
501 *1:498 0.77889922
502 *1:499 0.84742976
503 *1:500 0.84742976
504 *1:501 0.38944961
505 *1:502 0.77889922
506 *1:503 0.84742976
507 *1:504 0.84742976
508 *1:505 0.38944961
509 *1:506 0.77889922
510 *1:507 0.84742976
511 *1:508 0.84742976
512 *1:509 0.38944961
513 *1:510 0.77889922
514 *1:511 0.84742976
515 *1:512 0.84742976
516 *1:513 0.38944961
517 *1:514 0.77889922
518 *1:515 0.84742976
519 *1:516 0.84742976
520 *1:517 0.38944961
521 *1:518 0.77889922
522 *1:519 0.84742976
523 *1:520 0.84742976
524 *1:521 0.38944961
525 *1:522 0.77889922
526 *1:523 0.84742976
527 *1:524 0.84742976
528 *1:525 0.38944961
529 *1:526 0.77889922
530 *1:527 0.84742976
531 *1:528 0.84742976
532 *1:529 0.38944961
533 *1:530 0.77889922
534 *1:531 0.84742976
535 *1:532 0.84742976
536 *1:533 0.38944961
537 *1:534 0.77889922
538 *1:535 0.84742976
539 *1:536 0.84742976
540 *1:537 0.38944961
541 *1:538 0.77889922
542 *1:539 0.84742976
543 *1:540 0.84742976
544 *1:541 0.38944961
545 *1:542 0.77889922
546 *1:543 0.84742976
547 *1:544 0.84742976
548 *1:545 0.38944961
549 *1:546 0.77889922
550 *1:547 0.84742976
551 *1:548 0.84742976
552 *1:549 0.38944961
553 *1:550 0.77889922
554 *1:551 0.84742976
555 *1:552 0.84742976
556 *1:553 0.38944961
557 *1:554 0.77889922
558 *1:555 0.84742976
559 *1:556 0.84742976
560 *1:557 0.38944961
561 *1:558 0.77889922
562 *1:559 0.84742976
563 *1:560 0.84742976
564 *1:561 0.38944961
565 *1:562 0.77889922
566 *1:563 0.84742976
567 *5:A 0.42371488
568 *1:564 0.38944961
569 *1:565 0.77889922
*RES
1 *2:Y *1:1 15
2 *2:Y *1:2 10.35714286
3 *1:2 *1:3 10.35714286
4 *1:3 *1:4 15
5 *1:3 *1:5 10.35714286
6 *1:5 *1:6 10.35714286
7 *1:6 *1:7 15
8 *1:6 *1:8 10.35714286
9 *1:8 *1:9 10.35714286
10 *1:9 *1:10 15
11 *1:9 *1:11 10.35714286
12 *1:11 *1:12 10.35714286
13 *1:12 *1:13 15
14 *1:12 *1:14 10.35714286
15 *1:14 *1:15 10.35714286
16 *1:15 *1:16 15
17 *1:15 *1:17 10.35714286
18 *1:17 *1:18 10.35714286
19 *1:18 *1:19 15
20 *1:18 *1:20 10.35714286
21 *1:20 *1:21 10.35714286
22 *1:21 *1:22 15
23 *1:21 *1:23 10.35714286
24 *1:23 *1:24 10.35714286
25 *1:24 *1:25 15
26 *1:24 *1:26 10.35714286
27 *1:26 *1:27 10.35714286
28 *1:27 *1:28 15
29 *1:27 *1:29 10.35714286
30 *1:29 *1:30 10.35714286
31 *1:30 *1:31 15
32 *1:30 *1:32 10.35714286
33 *1:32 *1:33 10.35714286
34 *1:33 *1:34 15
35 *1:33 *1:35 10.35714286
36 *1:35 *1:36 10.35714286
37 *1:36 *1:37 15
38 *1:36 *1:38 10.35714286
39 *1:38 *1:39 10.35714286
40 *1:39 *1:40 15
41 *1:39 *1:41 10.35714286
42 *1:41 *1:42 10.35714286
43 *1:42 *1:43 15
44 *1:42 *1:44 10.35714286
45 *1:44 *1:45 10.35714286
46 *1:45 *1:46 15
47 *1:45 *1:47 10.35714286
48 *1:47 *1:48 10.35714286
49 *1:48 *1:49 15
50 *1:48 *1:50 10.35714286
51 *1:50 *1:51 10.35714286
52 *1:51 *1:52 15
53 *1:51 *1:53 10.35714286
54 *1:53 *1:54 10.35714286
55 *1:54 *1:55 15
56 *1:54 *1:56 10.35714286
57 *1:56 *1:57 10.35714286
58 *1:57 *1:58 15
59 *1:57 *1:59 10.35714286
60 *1:59 *1:60 10.35714286
61 *1:60 *1:61 15
62 *1:60 *1:62 10.35714286
63 *1:62 *1:63 10.35714286
64 *1:63 *1:64 15
65 *1:63 *1:65 10.35714286
66 *1:65 *1:66 10.35714286
67 *1:66 *1:67 15
68 *1:66 *1:68 10.35714286
69 *1:68 *1:69 10.35714286
70 *1:69 *1:70 15
71 *1:69 *1:71 10.35714286
72 *1:71 *1:72 10.35714286
73 *1:72 *1:73 15
74 *1:1 *1:74 10.35714286
75 *1:74 *1:75 10.35714286
76 *1:75 *1:76 15
77 *1:76 *1:77 10.35714286
78 *1:77 *1:78 10.35714286
79 *1:78 *1:79 15
80 *1:4 *1:80 10.35714286
81 *1:80 *1:79 10.35714286
82 *1:78 *1:81 10.35714286
83 *1:81 *3:A 10.35714286
84 *3:A *1:82 15
85 *1:7 *1:83 10.35714286
86 *1:83 *1:82 10.35714286
87 *3:A *1:84 10.35714286
88 *1:84 *1:85 10.35714286
89 *1:85 *1:86 15
90 *1:10 *1:87 10.35714286
91 *1:87 *1:86 10.35714286
92 *1:85 *1:88 10.35714286
93 *1:88 *1:89 10.35714286
94 *1:89 *1:90 15
95 *1:13 *1:91 10.35714286
96 *1:91 *1:90 10.35714286
97 *1:89 *1:92 10.35714286
98 *1:92 *1:93 10.35714286
99 *1:93 *1:94 15
100 *1:16 *1:95 10.35714286
101 *1:95 *1:94 10.35714286
102 *1:93 *1:96 10.35714286
103 *1:96 *1:97 10.35714286
104 *1:97 *1:98 15
105 *1:19 *1:99 10.35714286
106 *1:99 *1:98 10.35714286
107 *1:97 *1:100 10.35714286
108 *1:100 *1:101 10.35714286
109 *1:101 *1:102 15
110 *1:22 *1:103 10.35714286
111 *1:103 *1:102 10.35714286
112 *1:101 *1:104 10.35714286
113 *1:104 *1:105 10.35714286
114 *1:105 *1:106 15
115 *1:25 *1:107 10.35714286
116 *1:107 *1:106 10.35714286
117 *1:105 *1:108 10.35714286
118 *1:108 *1:109 10.35714286
119 *1:109 *1:110 15
120 *1:28 *1:111 10.35714286
121 *1:111 *1:110 10.35714286
122 *1:109 *1:112 10.35714286
123 *1:112 *1:113 10.35714286
124 *1:113 *1:114 15
125 *1:31 *1:115 10.35714286
126 *1:115 *1:114 10.35714286
127 *1:113 *1:116 10.35714286
128 *1:116 *1:117 10.35714286
129 *1:117 *1:118 15
130 *1:34 *1:119 10.35714286
131 *1:119 *1:118 10.35714286
132 *1:117 *1:120 10.35714286
133 *1:120 *1:121 10.35714286
134 *1:121 *1:122 15
135 *1:37 *1:123 10.35714286
136 *1:123 *1:122 10.35714286
137 *1:121 *1:124 10.35714286
138 *1:124 *1:125 10.35714286
139 *1:125 *1:126 15
140 *1:40 *1:127 10.35714286
141 *1:127 *1:126 10.35714286
142 *1:125 *1:128 10.35714286
143 *1:128 *1:129 10.35714286
144 *1:129 *1:130 15
145 *1:43 *1:131 10.35714286
146 *1:131 *1:130 10.35714286
147 *1:129 *1:132 10.35714286
148 *1:132 *1:133 10.35714286
149 *1:133 *1:134 15
150 *1:46 *1:135 10.35714286
151 *1:135 *1:134 10.35714286
152 *1:133 *1:136 10.35714286
153 *1:136 *1:137 10.35714286
154 *1:137 *1:138 15
155 *1:49 *1:139 10.35714286
156 *1:139 *1:138 10.35714286
157 *1:137 *1:140 10.35714286
158 *1:140 *1:141 10.35714286
159 *1:141 *1:142 15
160 *1:52 *1:143 10.35714286
161 *1:143 *1:142 10.35714286
162 *1:141 *1:144 10.35714286
163 *1:144 *1:145 10.35714286
164 *1:145 *1:146 15
165 *1:55 *1:147 10.35714286
166 *1:147 *1:146 10.35714286
167 *1:145 *1:148 10.35714286
168 *1:148 *1:149 10.35714286
169 *1:149 *1:150 15
170 *1:58 *1:151 10.35714286
171 *1:151 *1:150 10.35714286
172 *1:149 *1:152 10.35714286
173 *1:152 *1:153 10.35714286
174 *1:153 *1:154 15
175 *1:61 *1:155 10.35714286
176 *1:155 *1:154 10.35714286
177 *1:153 *1:156 10.35714286
178 *1:156 *1:157 10.35714286
179 *1:157 *1:158 15
180 *1:64 *1:159 10.35714286
181 *1:159 *1:158 10.35714286
182 *1:157 *1:160 10.35714286
183 *1:160 *1:161 10.35714286
184 *1:161 *1:162 15
185 *1:67 *1:163 10.35714286
186 *1:163 *1:162 10.35714286
187 *1:161 *1:164 10.35714286
188 *1:164 *1:165 10.35714286
189 *1:165 *1:166 15
190 *1:70 *1:167 10.35714286
191 *1:167 *1:166 10.35714286
192 *1:165 *1:168 10.35714286
193 *1:168 *1:169 10.35714286
194 *1:169 *1:170 15
195 *1:73 *1:171 10.35714286
196 *1:171 *1:170 10.35714286
197 *1:75 *1:172 10.35714286
198 *1:172 *1:173 10.35714286
199 *1:173 *1:174 15
200 *1:174 *1:175 10.35714286
201 *1:175 *1:176 10.35714286
202 *1:176 *1:177 15
203 *1:79 *1:178 10.35714286
204 *1:178 *1:177 10.35714286
205 *1:176 *1:179 10.35714286
206 *1:179 *1:180 10.35714286
207 *1:180 *1:181 15
208 *1:82 *1:182 10.35714286
209 *1:182 *1:181 10.35714286
210 *1:180 *1:183 10.35714286
211 *1:183 *1:184 10.35714286
212 *1:184 *1:185 15
213 *1:86 *1:186 10.35714286
214 *1:186 *1:185 10.35714286
215 *1:184 *1:187 10.35714286
216 *1:187 *1:188 10.35714286
217 *1:188 *1:189 15
218 *1:90 *1:190 10.35714286
219 *1:190 *1:189 10.35714286
220 *1:188 *1:191 10.35714286
221 *1:191 *1:192 10.35714286
222 *1:192 *1:193 15
223 *1:94 *1:194 10.35714286
224 *1:194 *1:193 10.35714286
225 *1:192 *1:195 10.35714286
226 *1:195 *1:196 10.35714286
227 *1:196 *1:197 15
228 *1:98 *1:198 10.35714286
229 *1:198 *1:197 10.35714286
230 *1:196 *1:199 10.35714286
231 *1:199 *1:200 10.35714286
232 *1:200 *1:201 15
233 *1:102 *1:202 10.35714286
234 *1:202 *1:201 10.35714286
235 *1:200 *1:203 10.35714286
236 *1:203 *4:A 10.35714286
237 *4:A *1:204 15
238 *1:106 *1:205 10.35714286
239 *1:205 *1:204 10.35714286
240 *4:A *1:206 10.35714286
241 *1:206 *1:207 10.35714286
242 *1:207 *1:208 15
243 *1:110 *1:209 10.35714286
244 *1:209 *1:208 10.35714286
245 *1:207 *1:210 10.35714286
246 *1:210 *1:211 10.35714286
247 *1:211 *1:212 15
248 *1:114 *1:213 10.35714286
249 *1:213 *1:212 10.35714286
250 *1:211 *1:214 10.35714286
251 *1:214 *1:215 10.35714286
252 *1:215 *1:216 15
253 *1:118 *1:217 10.35714286
254 *1:217 *1:216 10.35714286
255 *1:215 *1:218 10.35714286
256 *1:218 *1:219 10.35714286
257 *1:219 *1:220 15
258 *1:122 *1:221 10.35714286
259 *1:221 *1:220 10.35714286
260 *1:219 *1:222 10.35714286
261 *1:222 *1:223 10.35714286
262 *1:223 *1:224 15
263 *1:126 *1:225 10.35714286
264 *1:225 *1:224 10.35714286
265 *1:223 *1:226 10.35714286
266 *1:226 *1:227 10.35714286
267 *1:227 *1:228 15
268 *1:130 *1:229 10.35714286
269 *1:229 *1:228 10.35714286
270 *1:227 *1:230 10.35714286
271 *1:230 *1:231 10.35714286
272 *1:231 *1:232 15
273 *1:134 *1:233 10.35714286
274 *1:233 *1:232 10.35714286
275 *1:231 *1:234 10.35714286
276 *1:234 *1:235 10.35714286
277 *1:235 *1:236 15
278 *1:138 *1:237 10.35714286
279 *1:237 *1:236 10.35714286
280 *1:235 *1:238 10.35714286
281 *1:238 *1:239 10.35714286
282 *1:239 *1:240 15
283 *1:142 *1:241 10.35714286
284 *1:241 *1:240 10.35714286
285 *1:239 *1:242 10.35714286
286 *1:242 *1:243 10.35714286
287 *1:243 *1:244 15
288 *1:146 *1:245 10.35714286
289 *1:245 *1:244 10.35714286
290 *1:243 *1:246 10.35714286
291 *1:246 *1:247 10.35714286
292 *1:247 *1:248 15
293 *1:150 *1:249 10.35714286
294 *1:249 *1:248 10.35714286
295 *1:247 *1:250 10.35714286
296 *1:250 *1:251 10.35714286
297 *1:251 *1:252 15
298 *1:154 *1:253 10.35714286
299 *1:253 *1:252 10.35714286
300 *1:251 *1:254 10.35714286
301 *1:254 *1:255 10.35714286
302 *1:255 *1:256 15
303 *1:158 *1:257 10.35714286
304 *1:257 *1:256 10.35714286
305 *1:255 *1:258 10.35714286
306 *1:258 *1:259 10.35714286
307 *1:259 *1:260 15
308 *1:162 *1:261 10.35714286
309 *1:261 *1:260 10.35714286
310 *1:259 *1:262 10.35714286
311 *1:262 *1:263 10.35714286
312 *1:263 *1:264 15
313 *1:166 *1:265 10.35714286
314 *1:265 *1:264 10.35714286
315 *1:263 *1:266 10.35714286
316 *1:266 *1:267 10.35714286
317 *1:267 *1:268 15
318 *1:170 *1:269 10.35714286
319 *1:269 *1:268 10.35714286
320 *1:173 *1:270 10.35714286
321 *1:270 *1:271 10.35714286
322 *1:271 *1:272 15
323 *1:272 *1:273 10.35714286
324 *1:273 *1:274 10.35714286
325 *1:274 *1:275 15
326 *1:177 *1:276 10.35714286
327 *1:276 *1:275 10.35714286
328 *1:274 *1:277 10.35714286
329 *1:277 *1:278 10.35714286
330 *1:278 *1:279 15
331 *1:181 *1:280 10.35714286
332 *1:280 *1:279 10.35714286
333 *1:278 *1:281 10.35714286
334 *1:281 *1:282 10.35714286
335 *1:282 *1:283 15
336 *1:185 *1:284 10.35714286
337 *1:284 *1:283 10.35714286
338 *1:282 *1:285 10.35714286
339 *1:285 *1:286 10.35714286
340 *1:286 *1:287 15
341 *1:189 *1:288 10.35714286
342 *1:288 *1:287 10.35714286
343 *1:286 *1:289 10.35714286
344 *1:289 *1:290 10.35714286
345 *1:290 *1:291 15
346 *1:193 *1:292 10.35714286
347 *1:292 *1:291 10.35714286
348 *1:290 *1:293 10.35714286
349 *1:293 *1:294 10.35714286
350 *1:294 *1:295 15
351 *1:197 *1:296 10.35714286
352 *1:296 *1:295 10.35714286
353 *1:294 *1:297 10.35714286
354 *1:297 *1:298 10.35714286
355 *1:298 *1:299 15
356 *1:201 *1:300 10.35714286
357 *1:300 *1:299 10.35714286
358 *1:298 *1:301 10.35714286
359 *1:301 *1:302 10.35714286
360 *1:302 *1:303 15
361 *1:204 *1:304 10.35714286
362 *1:304 *1:303 10.35714286
363 *1:302 *1:305 10.35714286
364 *1:305 *1:306 10.35714286
365 *1:306 *1:307 15
366 *1:208 *1:308 10.35714286
367 *1:308 *1:307 10.35714286
368 *1:306 *1:309 10.35714286
369 *1:309 *1:310 10.35714286
370 *1:310 *1:311 15
371 *1:212 *1:312 10.35714286
372 *1:312 *1:311 10.35714286
373 *1:310 *1:313 10.35714286
374 *1:313 *1:314 10.35714286
375 *1:314 *1:315 15
376 *1:216 *1:316 10.35714286
377 *1:316 *1:315 10.35714286
378 *1:314 *1:317 10.35714286
379 *1:317 *1:318 10.35714286
380 *1:318 *1:319 15
381 *1:220 *1:320 10.35714286
382 *1:320 *1:319 10.35714286
383 *1:318 *1:321 10.35714286
384 *1:321 *1:322 10.35714286
385 *1:322 *1:323 15
386 *1:224 *1:324 10.35714286
387 *1:324 *1:323 10.35714286
388 *1:322 *1:325 10.35714286
389 *1:325 *1:326 10.35714286
390 *1:326 *1:327 15
391 *1:228 *1:328 10.35714286
392 *1:328 *1:327 10.35714286
393 *1:326 *1:329 10.35714286
394 *1:329 *1:330 10.35714286
395 *1:330 *1:331 15
396 *1:232 *1:332 10.35714286
397 *1:332 *1:331 10.35714286
398 *1:330 *1:333 10.35714286
399 *1:333 *1:334 10.35714286
400 *1:334 *1:335 15
401 *1:236 *1:336 10.35714286
402 *1:336 *1:335 10.35714286
403 *1:334 *1:337 10.35714286
404 *1:337 *1:338 10.35714286
405 *1:338 *1:339 15
406 *1:240 *1:340 10.35714286
407 *1:340 *1:339 10.35714286
408 *1:338 *1:341 10.35714286
409 *1:341 *1:342 10.35714286
410 *1:342 *1:343 15
411 *1:244 *1:344 10.35714286
412 *1:344 *1:343 10.35714286
413 *1:342 *1:345 10.35714286
414 *1:345 *1:346 10.35714286
415 *1:346 *1:347 15
416 *1:248 *1:348 10.35714286
417 *1:348 *1:347 10.35714286
418 *1:346 *1:349 10.35714286
419 *1:349 *1:350 10.35714286
420 *1:350 *1:351 15
421 *1:252 *1:352 10.35714286
422 *1:352 *1:351 10.35714286
423 *1:350 *1:353 10.35714286
424 *1:353 *1:354 10.35714286
425 *1:354 *1:355 15
426 *1:256 *1:356 10.35714286
427 *1:356 *1:355 10.35714286
428 *1:354 *1:357 10.35714286
429 *1:357 *1:358 10.35714286
430 *1:358 *1:359 15
431 *1:260 *1:360 10.35714286
432 *1:360 *1:359 10.35714286
433 *1:358 *1:361 10.35714286
434 *1:361 *1:362 10.35714286
435 *1:362 *1:363 15
436 *1:264 *1:364 10.35714286
437 *1:364 *1:363 10.35714286
438 *1:362 *1:365 10.35714286
439 *1:365 *1:366 10.35714286
440 *1:366 *1:367 15
441 *1:268 *1:368 10.35714286
442 *1:368 *1:367 10.35714286
443 *1:271 *1:369 10.35714286
444 *1:369 *1:370 10.35714286
445 *1:370 *1:371 15
446 *1:371 *1:372 10.35714286
447 *1:372 *1:373 10.35714286
448 *1:373 *1:374 15
449 *1:275 *1:375 10.35714286
450 *1:375 *1:374 10.35714286
451 *1:373 *1:376 10.35714286
452 *1:376 *1:377 10.35714286
453 *1:377 *1:378 15
454 *1:279 *1:379 10.35714286
455 *1:379 *1:378 10.35714286
456 *1:377 *1:380 10.35714286
457 *1:380 *1:381 10.35714286
458 *1:381 *1:382 15
459 *1:283 *1:383 10.35714286
460 *1:383 *1:382 10.35714286
461 *1:381 *1:384 10.35714286
462 *1:384 *1:385 10.35714286
463 *1:385 *1:386 15
464 *1:287 *1:387 10.35714286
465 *1:387 *1:386 10.35714286
466 *1:385 *1:388 10.35714286
467 *1:388 *1:389 10.35714286
468 *1:389 *1:390 15
469 *1:291 *1:391 10.35714286
470 *1:391 *1:390 10.35714286
471 *1:389 *1:392 10.35714286
472 *1:392 *1:393 10.35714286
473 *1:393 *1:394 15
474 *1:295 *1:395 10.35714286
475 *1:395 *1:394 10.35714286
476 *1:393 *1:396 10.35714286
477 *1:396 *1:397 10.35714286
478 *1:397 *1:398 15
479 *1:299 *1:399 10.35714286
480 *1:399 *1:398 10.35714286
481 *1:397 *1:400 10.35714286
482 *1:400 *1:401 10.35714286
483 *1:401 *1:402 15
484 *1:303 *1:403 10.35714286
485 *1:403 *1:402 10.35714286
486 *1:401 *1:404 10.35714286
487 *1:404 *1:405 10.35714286
488 *1:405 *1:406 15
489 *1:307 *1:407 10.35714286
490 *1:407 *1:406 10.35714286
491 *1:405 *1:408 10.35714286
492 *1:408 *1:409 10.35714286
493 *1:409 *1:410 15
494 *1:311 *1:411 10.35714286
495 *1:411 *1:410 10.35714286
496 *1:409 *1:412 10.35714286
497 *1:412 *1:413 10.35714286
498 *1:413 *1:414 15
499 *1:315 *1:415 10.35714286
500 *1:415 *1:414 10.35714286
501 *1:413 *1:416 10.35714286
502 *1:416 *1:417 10.35714286
503 *1:417 *1:418 15
504 *1:319 *1:419 10.35714286
505 *1:419 *1:418 10.35714286
506 *1:417 *1:420 10.35714286
507 *1:420 *1:421 10.35714286
508 *1:421 *1:422 15
509 *1:323 *1:423 10.35714286
510 *1:423 *1:422 10.35714286
511 *1:421 *1:424 10.35714286
512 *1:424 *1:425 10.35714286
513 *1:425 *1:426 15
514 *1:327 *1:427 10.35714286
515 *1:427 *1:426 10.35714286
516 *1:425 *1:428 10.35714286
517 *1:428 *1:429 10.35714286
518 *1:429 *1:430 15
519 *1:331 *1:431 10.35714286
520 *1:431 *1:430 10.35714286
521 *1:429 *1:432 10.35714286
522 *1:432 *1:433 10.35714286
523 *1:433 *1:434 15
524 *1:335 *1:435 10.35714286
525 *1:435 *1:434 10.35714286
526 *1:433 *1:436 10.35714286
527 *1:436 *1:437 10.35714286
528 *1:437 *1:438 15
529 *1:339 *1:439 10.35714286
530 *1:439 *1:438 10.35714286
531 *1:437 *1:440 10.35714286
532 *1:440 *1:441 10.35714286
533 *1:441 *1:442 15
534 *1:343 *1:443 10.35714286
535 *1:443 *1:442 10.35714286
536 *1:441 *1:444 10.35714286
537 *1:444 *1:445 10.35714286
538 *1:445 *1:446 15
539 *1:347 *1:447 10.35714286
540 *1:447 *1:446 10.35714286
541 *1:445 *1:448 10.35714286
542 *1:448 *1:449 10.35714286
543 *1:449 *1:450 15
544 *1:351 *1:451 10.35714286
545 *1:451 *1:450 10.35714286
546 *1:449 *1:452 10.35714286
547 *1:452 *1:453 10.35714286
548 *1:453 *1:454 15
549 *1:355 *1:455 10.35714286
550 *1:455 *1:454 10.35714286
551 *1:453 *1:456 10.35714286
552 *1:456 *1:457 10.35714286
553 *1:457 *1:458 15
554 *1:359 *1:459 10.35714286
555 *1:459 *1:458 10.35714286
556 *1:457 *1:460 10.35714286
557 *1:460 *1:461 10.35714286
558 *1:461 *1:462 15
559 *1:363 *1:463 10.35714286
560 *1:463 *1:462 10.35714286
561 *1:461 *1:464 10.35714286
562 *1:464 *1:465 10.35714286
563 *1:465 *1:466 15
564 *1:367 *1:467 10.35714286
565 *1:467 *1:466 10.35714286
566 *1:370 *1:468 10.35714286
567 *1:468 *1:469 10.35714286
568 *1:469 *1:470 15
569 *1:470 *1:471 10.35714286
570 *1:471 *1:472 10.35714286
571 *1:472 *1:473 15
572 *1:374 *1:474 10.35714286
573 *1:474 *1:473 10.35714286
574 *1:472 *1:475 10.35714286
575 *1:475 *1:476 10.35714286
576 *1:476 *1:477 15
577 *1:378 *1:478 10.35714286
578 *1:478 *1:477 10.35714286
579 *1:476 *1:479 10.35714286
580 *1:479 *1:480 10.35714286
581 *1:480 *1:481 15
582 *1:382 *1:482 10.35714286
583 *1:482 *1:481 10.35714286
584 *1:480 *1:483 10.35714286
585 *1:483 *1:484 10.35714286
586 *1:484 *1:485 15
587 *1:386 *1:486 10.35714286
588 *1:486 *1:485 10.35714286
589 *1:484 *1:487 10.35714286
590 *1:487 *1:488 10.35714286
591 *1:488 *1:489 15
592 *1:390 *1:490 10.35714286
593 *1:490 *1:489 10.35714286
594 *1:488 *1:491 10.35714286
595 *1:491 *1:492 10.35714286
596 *1:492 *1:493 15
597 *1:394 *1:494 10.35714286
598 *1:494 *1:493 10.35714286
599 *1:492 *1:495 10.35714286
600 *1:495 *1:496 10.35714286
601 *1:496 *1:497 15
602 *1:398 *1:498 10.35714286
603 *1:498 *1:497 10.35714286
604 *1:496 *1:499 10.35714286
605 *1:499 *1:500 10.35714286
606 *1:500 *1:501 15
607 *1:402 *1:502 10.35714286
608 *1:502 *1:501 10.35714286
609 *1:500 *1:503 10.35714286
610 *1:503 *1:504 10.35714286
611 *1:504 *1:505 15
612 *1:406 *1:506 10.35714286
613 *1:506 *1:505 10.35714286
614 *1:504 *1:507 10.35714286
615 *1:507 *1:508 10.35714286
616 *1:508 *1:509 15
617 *1:410 *1:510 10.35714286
618 *1:510 *1:509 10.35714286
619 *1:508 *1:511 10.35714286
620 *1:511 *1:512 10.35714286
621 *1:512 *1:513 15
622 *1:414 *1:514 10.35714286
623 *1:514 *1:513 10.35714286
624 *1:512 *1:515 10.35714286
625 *1:515 *1:516 10.35714286
626 *1:516 *1:517 15
627 *1:418 *1:518 10.35714286
628 *1:518 *1:517 10.35714286
629 *1:516 *1:519 10.35714286
630 *1:519 *1:520 10.35714286
631 *1:520 *1:521 15
632 *1:422 *1:522 10.35714286
633 *1:522 *1:521 10.35714286
634 *1:520 *1:523 10.35714286
635 *1:523 *1:524 10.35714286
636 *1:524 *1:525 15
637 *1:426 *1:526 10.35714286
638 *1:526 *1:525 10.35714286
639 *1:524 *1:527 10.35714286
640 *1:527 *1:528 10.35714286
641 *1:528 *1:529 15
642 *1:430 *1:530 10.35714286
643 *1:530 *1:529 10.35714286
644 *1:528 *1:531 10.35714286
645 *1:531 *1:532 10.35714286
646 *1:532 *1:533 15
647 *1:434 *1:534 10.35714286
648 *1:534 *1:533 10.35714286
649 *1:532 *1:535 10.35714286
650 *1:535 *1:536 10.35714286
651 *1:536 *1:537 15
652 *1:438 *1:538 10.35714286
653 *1:538 *1:537 10.35714286
654 *1:536 *1:539 10.35714286
655 *1:539 *1:540 10.35714286
656 *1:540 *1:541 15
657 *1:442 *1:542 10.35714286
658 *1:542 *1:541 10.35714286
659 *1:540 *1:543 10.35714286
660 *1:543 *1:544 10.35714286
661 *1:544 *1:545 15
662 *1:446 *1:546 10.35714286
663 *1:546 *1:545 10.35714286
664 *1:544 *1:547 10.35714286
665 *1:547 *1:548 10.35714286
666 *1:548 *1:549 15
667 *1:450 *1:550 10.35714286
668 *1:550 *1:549 10.35714286
669 *1:548 *1:551 10.35714286
670 *1:551 *1:552 10.35714286
671 *1:552 *1:553 15
672 *1:454 *1:554 10.35714286
673 *1:554 *1:553 10.35714286
674 *1:552 *1:555 10.35714286
675 *1:555 *1:556 10.35714286
676 *1:556 *1:557 15
677 *1:458 *1:558 10.35714286
678 *1:558 *1:557 10.35714286
679 *1:556 *1:559 10.35714286
680 *1:559 *1:560 10.35714286
681 *1:560 *1:561 15
682 *1:462 *1:562 10.35714286
683 *1:562 *1:561 10.35714286
684 *1:560 *1:563 10.35714286
685 *1:563 *5:A 10.35714286
686 *5:A *1:564 15
687 *1:466 *1:565 10.35714286
688 *1:565 *1:564 10.35714286
*END
