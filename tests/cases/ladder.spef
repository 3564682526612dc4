*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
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
*1 ladder
*2 drv
*3 s1

*D_NET *1 233.669766
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *2:Y 0.194724805
2 *1:1 0.38944961
3 *1:2 0.38944961
4 *1:3 0.38944961
5 *1:4 0.38944961
6 *1:5 0.38944961
7 *1:6 0.38944961
8 *1:7 0.38944961
9 *1:8 0.38944961
10 *1:9 0.38944961
11 *1:10 0.38944961
12 *1:11 0.38944961
13 *1:12 0.38944961
14 *1:13 0.38944961
15 *1:14 0.38944961
16 *1:15 0.38944961
17 *1:16 0.38944961
18 *1:17 0.38944961
19 *1:18 0.38944961
20 *1:19 0.38944961
21 *1:20 0.38944961
22 *1:21 0.38944961
23 *1:22 0.38944961
24 *1:23 0.38944961
25 *1:24 0.38944961
26 *1:25 0.38944961
27 *1:26 0.38944961
28 *1:27 0.38944961
29 *1:28 0.38944961
30 *1:29 0.38944961
31 *1:30 0.38944961
32 *1:31 0.38944961
33 *1:32 0.38944961
34 *1:33 0.38944961
35 *1:34 0.38944961
36 *1:35 0.38944961
37 *1:36 0.38944961
38 *1:37 0.38944961
39 *1:38 0.38944961
40 *1:39 0.38944961
41 *1:40 0.38944961
42 *1:41 0.38944961
43 *1:42 0.38944961
44 *1:43 0.38944961
45 *1:44 0.38944961
46 *1:45 0.38944961
47 *1:46 0.38944961
48 *1:47 0.38944961
49 *1:48 0.38944961
50 *1:49 0.38944961
51 *1:50 0.38944961
52 *1:51 0.38944961
53 *1:52 0.38944961
54 *1:53 0.38944961
55 *1:54 0.38944961
56 *1:55 0.38944961
57 *1:56 0.38944961
58 *1:57 0.38944961
59 *1:58 0.38944961
60 *1:59 0.38944961
61 *1:60 0.38944961
62 *1:61 0.38944961
63 *1:62 0.38944961
64 *1:63 0.38944961
65 *1:64 0.38944961
66 *1:65 0.38944961
67 *1:66 0.38944961
68 *1:67 0.38944961
69 *1:68 0.38944961
70 *1:69 0.38944961
71 *1:70 0.38944961
72 *1:71 0.38944961
73 *1:72 0.38944961
74 *1:73 0.38944961
75 *1:74 0.38944961
76 *1:75 0.38944961
77 *1:76 0.38944961
78 *1:77 0.38944961
79 *1:78 0.38944961
80 *1:79 0.38944961
81 *1:80 0.38944961
82 *1:81 0.38944961
83 *1:82 0.38944961
84 *1:83 0.38944961
85 *1:84 0.38944961
86 *1:85 0.38944961
87 *1:86 0.38944961
88 *1:87 0.38944961
89 *1:88 0.38944961
90 *1:89 0.38944961
91 *1:90 0.38944961
92 *1:91 0.38944961
93 *1:92 0.38944961
94 *1:93 0.38944961
95 *1:94 0.38944961
96 *1:95 0.38944961
97 *1:96 0.38944961
98 *1:97 0.38944961
99 *1:98 0.38944961
100 *1:99 0.38944961
101 *1:100 0.38944961
102 *1:101 0.38944961
103 *1:102 0.38944961
104 *1:103 0.38944961
105 *1:104 0.38944961
106 *1:105 0.38944961
107 *1:106 0.38944961
108 *1:107 0.38944961
109 *1:108 0.38944961
110 *1:109 0.38944961
111 *1:110 0.38944961
112 *1:111 0.38944961
113 *1:112 0.38944961
114 *1:113 0.38944961
115 *1:114 0.38944961
116 *1:115 0.38944961
117 *1:116 0.38944961
118 *1:117 0.38944961
119 *1:118 0.38944961
120 *1:119 0.38944961
121 *1:120 0.38944961
122 *1:121 0.38944961
123 *1:122 0.38944961
124 *1:123 0.38944961
125 *1:124 0.38944961
126 *1:125 0.38944961
127 *1:126 0.38944961
128 *1:127 0.38944961
129 *1:128 0.38944961
130 *1:129 0.38944961
131 *1:130 0.38944961
132 *1:131 0.38944961
133 *1:132 0.38944961
134 *1:133 0.38944961
135 *1:134 0.38944961
136 *1:135 0.38944961
137 *1:136 0.38944961
138 *1:137 0.38944961
139 *1:138 0.38944961
140 *1:139 0.38944961
141 *1:140 0.38944961
142 *1:141 0.38944961
143 *1:142 0.38944961
144 *1:143 0.38944961
145 *1:144 0.38944961
146 *1:145 0.38944961
147 *1:146 0.38944961
148 *1:147 0.38944961
149 *1:148 0.38944961
150 *1:149 0.38944961
151 *1:150 0.38944961
152 *1:151 0.38944961
153 *1:152 0.38944961
154 *1:153 0.38944961
155 *1:154 0.38944961
156 *1:155 0.38944961
157 *1:156 0.38944961
158 *1:157 0.38944961
159 *1:158 0.38944961
160 *1:159 0.38944961
161 *1:160 0.38944961
162 *1:161 0.38944961
163 *1:162 0.38944961
164 *1:163 0.38944961
165 *1:164 0.38944961
166 *1:165 0.38944961
167 *1:166 0.38944961
168 *1:167 0.38944961
169 *1:168 0.38944961
170 *1:169 0.38944961
171 *1:170 0.38944961
172 *1:171 0.38944961
173 *1:172 0.38944961
174 *1:173 0.38944961
175 *1:174 0.38944961
176 *1:175 0.38944961
177 *1:176 0.38944961
178 *1:177 0.38944961
179 *1:178 0.38944961
180 *1:179 0.38944961
181 *1:180 0.38944961
182 *1:181 0.38944961
183 *1:182 0.38944961
184 *1:183 0.38944961
185 *1:184 0.38944961
186 *1:185 0.38944961
187 *1:186 0.38944961
188 *1:187 0.38944961
189 *1:188 0.38944961
190 *1:189 0.38944961
191 *1:190 0.38944961
192 *1:191 0.38944961
193 *1:192 0.38944961
194 *1:193 0.38944961
195 *1:194 0.38944961
196 *1:195 0.38944961
197 *1:196 0.38944961
198 *1:197 0.38944961
199 *1:198 0.38944961
200 *1:199 0.38944961
201 *1:200 0.38944961
202 *1:201 0.38944961
203 *1:202 0.38944961
204 *1:203 0.38944961
205 *1:204 0.38944961
206 *1:205 0.38944961
207 *1:206 0.38944961
208 *1:207 0.38944961
209 *1:208 0.38944961
210 *1:209 0.38944961
211 *1:210 0.38944961
212 *1:211 0.38944961
213 *1:212 0.38944961
214 *1:213 0.38944961
215 *1:214 0.38944961
216 *1:215 0.38944961
217 *1:216 0.38944961
218 *1:217 0.38944961
219 *1:218 0.38944961
220 *1:219 0.38944961
221 *1:220 0.38944961
222 *1:221 0.38944961
223 *1:222 0.38944961
224 *1:223 0.38944961
225 *1:224 0.38944961
226 *1:225 0.38944961
227 *1:226 0.38944961
228 *1:227 0.38944961
229 *1:228 0.38944961
230 *1:229 0.38944961
231 *1:230 0.38944961
232 *1:231 0.38944961
233 *1:232 0.38944961
234 *1:233 0.38944961
235 *1:234 0.38944961
236 *1:235 0.38944961
237 *1:236 0.38944961
238 *1:237 0.38944961
239 *1:238 0.38944961
240 *1:239 0.38944961
241 *1:240 0.38944961
242 *1:241 0.38944961
243 *1:242 0.38944961
244 *1:243 0.38944961
245 *1:244 0.38944961
246 *1:245 0.38944961
247 *1:246 0.38944961
248 *1:247 0.38944961
249 *1:248 0.38944961
250 *1:249 0.38944961
251 *1:250 0.38944961
252 *1:251 0.38944961
253 *1:252 0.38944961
254 *1:253 0.38944961
255 *1:254 0.38944961
256 *1:255 0.38944961
257 *1:256 0.38944961
258 *1:257 0.38944961
259 *1:258 0.38944961
260 *1:259 0.38944961
261 *1:260 0.38944961
262 *1:261 0.38944961
263 *1:262 0.38944961
264 *1:263 0.38944961
265 *1:264 0.38944961
266 *1:265 0.38944961
267 *1:266 0.38944961
268 *1:267 0.38944961
269 *1:268 0.38944961
270 *1:269 0.38944961
271 *1:270 0.38944961
272 *1:271 0.38944961
273 *1:272 0.38944961
274 *1:273 0.38944961
275 *1:274 0.38944961
276 *1:275 0.38944961
277 *1:276 0.38944961
278 *1:277 0.38944961
279 *1:278 0.38944961
280 *1:279 0.38944961
281 *1:280 0.38944961
282 *1:281 0.38944961
283 *1:282 0.38944961
284 *1:283 0.38944961
285 *1:284 0.38944961
286 *1:285 0.38944961
287 *1:286 0.38944961
288 *1:287 0.38944961
289 *1:288 0.38944961
290 *1:289 0.38944961
291 *1:290 0.38944961
292 *1:291 0.38944961
293 *1:292 0.38944961
294 *1:293 0.38944961
295 *1:294 0.38944961
296 *1:295 0.38944961
297 *1:296 0.38944961
298 *1:297 0.38944961
299 *1:298 0.38944961
300 *1:299 0.38944961
301 *1:300 0.38944961
302 *1:301 0.38944961
303 *1:302 0.38944961
304 *1:303 0.38944961
305 *1:304 0.38944961
306 *1:305 0.38944961
307 *1:306 0.38944961
308 *1:307 0.38944961
309 *1:308 0.38944961
310 *1:309 0.38944961
311 *1:310 0.38944961
312 *1:311 0.38944961
313 *1:312 0.38944961
314 *1:313 0.38944961
315 *1:314 0.38944961
316 *1:315 0.38944961
317 *1:316 0.38944961
318 *1:317 0.38944961
319 *1:318 0.38944961
320 *1:319 0.38944961
321 *1:320 0.38944961
322 *1:321 0.38944961
323 *1:322 0.38944961
324 *1:323 0.38944961
325 *1:324 0.38944961
326 *1:325 0.38944961
327 *1:326 0.38944961
328 *1:327 0.38944961
329 *1:328 0.38944961
330 *1:329 0.38944961
331 *1:330 0.38944961
332 *1:331 0.38944961
333 *1:332 0.38944961
334 *1:333 0.38944961
335 *1:334 0.38944961
336 *1:335 0.38944961
337 *1:336 0.38944961
338 *1:337 0.38944961
339 *1:338 0.38944961
340 *1:339 0.38944961
341 *1:340 0.38944961
342 *1:341 0.38944961
343 *1:342 0.38944961
344 *1:343 0.38944961
345 *1:344 0.38944961
346 *1:345 0.38944961
347 *1:346 0.38944961
348 *1:347 0.38944961
349 *1:348 0.38944961
350 *1:349 0.38944961
351 *1:350 0.38944961
352 *1:351 0.38944961
353 *1:352 0.38944961
354 *1:353 0.38944961
355 *1:354 0.38944961
356 *1:355 0.38944961
357 *1:356 0.38944961
358 *1:357 0.38944961
359 *1:358 0.38944961
360 *1:359 0.38944961
361 *1:360 0.38944961
362 *1:361 0.38944961
363 *1:362 0.38944961
364 *1:363 0.38944961
365 *1:364 0.38944961
366 *1:365 0.38944961
367 *1:366 0.38944961
368 *1:367 0.38944961
369 *1:368 0.38944961
370 *1:369 0.38944961
371 *1:370 0.38944961
372 *1:371 0.38944961
373 *1:372 0.38944961
374 *1:373 0.38944961
375 *1:374 0.38944961
376 *1:375 0.38944961
377 *1:376 0.38944961
378 *1:377 0.38944961
379 *1:378 0.38944961
380 *1:379 0.38944961
381 *1:380 0.38944961
382 *1:381 0.38944961
383 *1:382 0.38944961
384 *1:383 0.38944961
385 *1:384 0.38944961
386 *1:385 0.38944961
387 *1:386 0.38944961
388 *1:387 0.38944961
389 *1:388 0.38944961
390 *1:389 0.38944961
391 *1:390 0.38944961
392 *1:391 0.38944961
393 *1:392 0.38944961
394 *1:393 0.38944961
395 *1:394 0.38944961
396 *1:395 0.38944961
397 *1:396 0.38944961
398 *1:397 0.38944961
399 *1:398 0.38944961
400 *1:399 0.38944961
401 *1:400 0.38944961
402 *1:401 0.38944961
403 *1:402 0.38944961
404 *1:403 0.38944961
405 *1:404 0.38944961
406 *1:405 0.38944961
407 *1:406 0.38944961
408 *1:407 0.38944961
409 *1:408 0.38944961
410 *1:409 0.38944961
411 *1:410 0.38944961
412 *1:411 0.38944961
413 *1:412 0.38944961
414 *1:413 0.38944961
415 *1:414 0.38944961
416 *1:415 0.38944961
417 *1:416 0.38944961
418 *1:417 0.38944961
419 *1:418 0.38944961
420 *1:419 0.38944961
421 *1:420 0.38944961
422 *1:421 0.38944961
423 *1:422 0.38944961
424 *1:423 0.38944961
425 *1:424 0.38944961
426 *1:425 0.38944961
427 *1:426 0.38944961
428 *1:427 0.38944961
429 *1:428 0.38944961
430 *1:429 0.38944961
431 *1:430 0.38944961
432 *1:431 0.38944961
433 *1:432 0.38944961
434 *1:433 0.38944961
435 *1:434 0.38944961
436 *1:435 0.38944961
437 *1:436 0.38944961
438 *1:437 0.38944961
439 *1:438 0.38944961
440 *1:439 0.38944961
441 *1:440 0.38944961
442 *1:441 0.38944961
443 *1:442 0.38944961
444 *1:443 0.38944961
445 *1:444 0.38944961
446 *1:445 0.38944961
447 *1:446 0.38944961
448 *1:447 0.38944961
449 *1:448 0.38944961
450 *1:449 0.38944961
451 *1:450 0.38944961
452 *1:451 0.38944961
453 *1:452 0.38944961
454 *1:453 0.38944961
455 *1:454 0.38944961
456 *1:455 0.38944961
457 *1:456 0.38944961
458 *1:457 0.38944961
459 *1:458 0.38944961
460 *1:459 0.38944961
461 *1:460 0.38944961
462 *1:461 0.38944961
463 *1:462 0.38944961
464 *1:463 0.38944961
465 *1:464 0.38944961
466 *1:465 0.38944961
467 *1:466 0.38944961
468 *1:467 0.38944961
469 *1:468 0.38944961
470 *1:469 0.38944961
471 *1:470 0.38944961
472 *1:471 0.38944961
473 *1:472 0.38944961
474 *1:473 0.38944961
475 *1:474 0.38944961
476 *1:475 0.38944961
477 *1:476 0.38944961
478 *1:477 0.38944961
479 *1:478 0.38944961
480 *1:479 0.38944961
481 *1:480 0.38944961
482 *1:481 0.38944961
483 *1:482 0.38944961
484 *1:483 0.38944961
485 *1:484 0.38944961
486 *1:485 0.38944961
487 *1:486 0.38944961
488 *1:487 0.38944961
489 *1:488 0.38944961
490 *1:489 0.38944961
491 *1:490 0.38944961
492 *1:491 0.38944961
493 *1:492 0.38944961
494 *1:493 0.38944961
495 *1:494 0.38944961
496 *1:495 0.38944961
497 *1:496 0.38944961
498 *1:497 0.38944961
499 *1:498 0.38944961
500 *1:499 0.38944961
501 *1:500 0.38944961
502 *1:501 0.38944961
503 *1:502 0.38944961
504 *1:503 0.38944961
505 *1:504 0.38944961
506 *1:505 0.38944961
507 *1:506 0.38944961
508 *1:507 0.38944961
509 *1:508 0.38944961
510 *1:509 0.38944961
511 *1:510 0.38944961
512 *1:511 0.38944961
513 *1:512 0.38944961
514 *1:513 0.38944961
515 *1:514 0.38944961
516 *1:515 0.38944961
517 *1:516 0.38944961
518 *1:517 0.38944961
519 *1:518 0.38944961
520 *1:519 0.38944961
521 *1:520 0.38944961
522 *1:521 0.38944961
523 *1:522 0.38944961
524 *1:523 0.38944961
525 *1:524 0.38944961
526 *1:525 0.38944961
527 *1:526 0.38944961
528 *1:527 0.38944961
529 *1:528 0.38944961
530 *1:529 0.38944961
531 *1:530 0.38944961
532 *1:531 0.38944961
533 *1:532 0.38944961
534 *1:533 0.38944961
535 *1:534 0.38944961
536 *1:535 0.38944961
537 *1:536 0.38944961
538 *1:537 0.38944961
539 *1:538 0.38944961
540 *1:539 0.38944961
541 *1:540 0.38944961
542 *1:541 0.38944961
543 *1:542 0.38944961
544 *1:543 0.38944961
545 *1:544 0.38944961
546 *1:545 0.38944961
547 *1:546 0.38944961
548 *1:547 0.38944961
549 *1:548 0.38944961
550 *1:549 0.38944961
551 *1:550 0.38944961
552 *1:551 0.38944961
553 *1:552 0.38944961
554 *1:553 0.38944961
555 *1:554 0.38944961
556 *1:555 0.38944961
557 *1:556 0.38944961
558 *1:557 0.38944961
559 *1:558 0.38944961
560 *1:559 0.38944961
561 *1:560 0.38944961
562 *1:561 0.38944961
563 *1:562 0.38944961
564 *1:563 0.38944961
565 *1:564 0.38944961
566 *1:565 0.38944961
567 *1:566 0.38944961
568 *1:567 0.38944961
569 *1:568 0.38944961
570 *1:569 0.38944961
571 *1:570 0.38944961
572 *1:571 0.38944961
573 *1:572 0.38944961
574 *1:573 0.38944961
575 *1:574 0.38944961
576 *1:575 0.38944961
577 *1:576 0.38944961
578 *1:577 0.38944961
579 *1:578 0.38944961
580 *1:579 0.38944961
581 *1:580 0.38944961
582 *1:581 0.38944961
583 *1:582 0.38944961
584 *1:583 0.38944961
585 *1:584 0.38944961
586 *1:585 0.38944961
587 *1:586 0.38944961
588 *1:587 0.38944961
589 *1:588 0.38944961
590 *1:589 0.38944961
591 *1:590 0.38944961
592 *1:591 0.38944961
593 *1:592 0.38944961
594 *1:593 0.38944961
595 *1:594 0.38944961
596 *1:595 0.38944961
597 *1:596 0.38944961
598 *1:597 0.38944961
599 *1:598 0.38944961
600 *1:599 0.38944961
601 *3:A 0.194724805
*RES
1 *2:Y *1:1 5.178571429
2 *1:1 *1:2 5.178571429
3 *1:2 *1:3 5.178571429
4 *1:3 *1:4 5.178571429
5 *1:4 *1:5 5.178571429
6 *1:5 *1:6 5.178571429
7 *1:6 *1:7 5.178571429
8 *1:7 *1:8 5.178571429
9 *1:8 *1:9 5.178571429
10 *1:9 *1:10 5.178571429
11 *1:10 *1:11 5.178571429
12 *1:11 *1:12 5.178571429
13 *1:12 *1:13 5.178571429
14 *1:13 *1:14 5.178571429
15 *1:14 *1:15 5.178571429
16 *1:15 *1:16 5.178571429
17 *1:16 *1:17 5.178571429
18 *1:17 *1:18 5.178571429
19 *1:18 *1:19 5.178571429
20 *1:19 *1:20 5.178571429
21 *1:20 *1:21 5.178571429
22 *1:21 *1:22 5.178571429
23 *1:22 *1:23 5.178571429
24 *1:23 *1:24 5.178571429
25 *1:24 *1:25 5.178571429
26 *1:25 *1:26 5.178571429
27 *1:26 *1:27 5.178571429
28 *1:27 *1:28 5.178571429
29 *1:28 *1:29 5.178571429
30 *1:29 *1:30 5.178571429
31 *1:30 *1:31 5.178571429
32 *1:31 *1:32 5.178571429
33 *1:32 *1:33 5.178571429
34 *1:33 *1:34 5.178571429
35 *1:34 *1:35 5.178571429
36 *1:35 *1:36 5.178571429
37 *1:36 *1:37 5.178571429
38 *1:37 *1:38 5.178571429
39 *1:38 *1:39 5.178571429
40 *1:39 *1:40 5.178571429
41 *1:40 *1:41 5.178571429
42 *1:41 *1:42 5.178571429
43 *1:42 *1:43 5.178571429
44 *1:43 *1:44 5.178571429
45 *1:44 *1:45 5.178571429
46 *1:45 *1:46 5.178571429
47 *1:46 *1:47 5.178571429
48 *1:47 *1:48 5.178571429
49 *1:48 *1:49 5.178571429
50 *1:49 *1:50 5.178571429
51 *1:50 *1:51 5.178571429
52 *1:51 *1:52 5.178571429
53 *1:52 *1:53 5.178571429
54 *1:53 *1:54 5.178571429
55 *1:54 *1:55 5.178571429
56 *1:55 *1:56 5.178571429
57 *1:56 *1:57 5.178571429
58 *1:57 *1:58 5.178571429
59 *1:58 *1:59 5.178571429
60 *1:59 *1:60 5.178571429
61 *1:60 *1:61 5.178571429
62 *1:61 *1:62 5.178571429
63 *1:62 *1:63 5.178571429
64 *1:63 *1:64 5.178571429
65 *1:64 *1:65 5.178571429
66 *1:65 *1:66 5.178571429
67 *1:66 *1:67 5.178571429
68 *1:67 *1:68 5.178571429
69 *1:68 *1:69 5.178571429
70 *1:69 *1:70 5.178571429
71 *1:70 *1:71 5.178571429
72 *1:71 *1:72 5.178571429
73 *1:72 *1:73 5.178571429
74 *1:73 *1:74 5.178571429
75 *1:74 *1:75 5.178571429
76 *1:75 *1:76 5.178571429
77 *1:76 *1:77 5.178571429
78 *1:77 *1:78 5.178571429
79 *1:78 *1:79 5.178571429
80 *1:79 *1:80 5.178571429
81 *1:80 *1:81 5.178571429
82 *1:81 *1:82 5.178571429
83 *1:82 *1:83 5.178571429
84 *1:83 *1:84 5.178571429
85 *1:84 *1:85 5.178571429
86 *1:85 *1:86 5.178571429
87 *1:86 *1:87 5.178571429
88 *1:87 *1:88 5.178571429
89 *1:88 *1:89 5.178571429
90 *1:89 *1:90 5.178571429
91 *1:90 *1:91 5.178571429
92 *1:91 *1:92 5.178571429
93 *1:92 *1:93 5.178571429
94 *1:93 *1:94 5.178571429
95 *1:94 *1:95 5.178571429
96 *1:95 *1:96 5.178571429
97 *1:96 *1:97 5.178571429
98 *1:97 *1:98 5.178571429
99 *1:98 *1:99 5.178571429
100 *1:99 *1:100 5.178571429
101 *1:100 *1:101 5.178571429
102 *1:101 *1:102 5.178571429
103 *1:102 *1:103 5.178571429
104 *1:103 *1:104 5.178571429
105 *1:104 *1:105 5.178571429
106 *1:105 *1:106 5.178571429
107 *1:106 *1:107 5.178571429
108 *1:107 *1:108 5.178571429
109 *1:108 *1:109 5.178571429
110 *1:109 *1:110 5.178571429
111 *1:110 *1:111 5.178571429
112 *1:111 *1:112 5.178571429
113 *1:112 *1:113 5.178571429
114 *1:113 *1:114 5.178571429
115 *1:114 *1:115 5.178571429
116 *1:115 *1:116 5.178571429
117 *1:116 *1:117 5.178571429
118 *1:117 *1:118 5.178571429
119 *1:118 *1:119 5.178571429
120 *1:119 *1:120 5.178571429
121 *1:120 *1:121 5.178571429
122 *1:121 *1:122 5.178571429
123 *1:122 *1:123 5.178571429
124 *1:123 *1:124 5.178571429
125 *1:124 *1:125 5.178571429
126 *1:125 *1:126 5.178571429
127 *1:126 *1:127 5.178571429
128 *1:127 *1:128 5.178571429
129 *1:128 *1:129 5.178571429
130 *1:129 *1:130 5.178571429
131 *1:130 *1:131 5.178571429
132 *1:131 *1:132 5.178571429
133 *1:132 *1:133 5.178571429
134 *1:133 *1:134 5.178571429
135 *1:134 *1:135 5.178571429
136 *1:135 *1:136 5.178571429
137 *1:136 *1:137 5.178571429
138 *1:137 *1:138 5.178571429
139 *1:138 *1:139 5.178571429
140 *1:139 *1:140 5.178571429
141 *1:140 *1:141 5.178571429
142 *1:141 *1:142 5.178571429
143 *1:142 *1:143 5.178571429
144 *1:143 *1:144 5.178571429
145 *1:144 *1:145 5.178571429
146 *1:145 *1:146 5.178571429
147 *1:146 *1:147 5.178571429
148 *1:147 *1:148 5.178571429
149 *1:148 *1:149 5.178571429
150 *1:149 *1:150 5.178571429
151 *1:150 *1:151 5.178571429
152 *1:151 *1:152 5.178571429
153 *1:152 *1:153 5.178571429
154 *1:153 *1:154 5.178571429
155 *1:154 *1:155 5.178571429
156 *1:155 *1:156 5.178571429
157 *1:156 *1:157 5.178571429
158 *1:157 *1:158 5.178571429
159 *1:158 *1:159 5.178571429
160 *1:159 *1:160 5.178571429
161 *1:160 *1:161 5.178571429
162 *1:161 *1:162 5.178571429
163 *1:162 *1:163 5.178571429
164 *1:163 *1:164 5.178571429
165 *1:164 *1:165 5.178571429
166 *1:165 *1:166 5.178571429
167 *1:166 *1:167 5.178571429
168 *1:167 *1:168 5.178571429
169 *1:168 *1:169 5.178571429
170 *1:169 *1:170 5.178571429
171 *1:170 *1:171 5.178571429
172 *1:171 *1:172 5.178571429
173 *1:172 *1:173 5.178571429
174 *1:173 *1:174 5.178571429
175 *1:174 *1:175 5.178571429
176 *1:175 *1:176 5.178571429
177 *1:176 *1:177 5.178571429
178 *1:177 *1:178 5.178571429
179 *1:178 *1:179 5.178571429
180 *1:179 *1:180 5.178571429
181 *1:180 *1:181 5.178571429
182 *1:181 *1:182 5.178571429
183 *1:182 *1:183 5.178571429
184 *1:183 *1:184 5.178571429
185 *1:184 *1:185 5.178571429
186 *1:185 *1:186 5.178571429
187 *1:186 *1:187 5.178571429
188 *1:187 *1:188 5.178571429
189 *1:188 *1:189 5.178571429
190 *1:189 *1:190 5.178571429
191 *1:190 *1:191 5.178571429
192 *1:191 *1:192 5.178571429
193 *1:192 *1:193 5.178571429
194 *1:193 *1:194 5.178571429
195 *1:194 *1:195 5.178571429
196 *1:195 *1:196 5.178571429
197 *1:196 *1:197 5.178571429
198 *1:197 *1:198 5.178571429
199 *1:198 *1:199 5.178571429
200 *1:199 *1:200 5.178571429
201 *1:200 *1:201 5.178571429
202 *1:201 *1:202 5.178571429
203 *1:202 *1:203 5.178571429
204 *1:203 *1:204 5.178571429
205 *1:204 *1:205 5.178571429
206 *1:205 *1:206 5.178571429
207 *1:206 *1:207 5.178571429
208 *1:207 *1:208 5.178571429
209 *1:208 *1:209 5.178571429
210 *1:209 *1:210 5.178571429
211 *1:210 *1:211 5.178571429
212 *1:211 *1:212 5.178571429
213 *1:212 *1:213 5.178571429
214 *1:213 *1:214 5.178571429
215 *1:214 *1:215 5.178571429
216 *1:215 *1:216 5.178571429
217 *1:216 *1:217 5.178571429
218 *1:217 *1:218 5.178571429
219 *1:218 *1:219 5.178571429
220 *1:219 *1:220 5.178571429
221 *1:220 *1:221 5.178571429
222 *1:221 *1:222 5.178571429
223 *1:222 *1:223 5.178571429
224 *1:223 *1:224 5.178571429
225 *1:224 *1:225 5.178571429
226 *1:225 *1:226 5.178571429
227 *1:226 *1:227 5.178571429
228 *1:227 *1:228 5.178571429
229 *1:228 *1:229 5.178571429
230 *1:229 *1:230 5.178571429
231 *1:230 *1:231 5.178571429
232 *1:231 *1:232 5.178571429
233 *1:232 *1:233 5.178571429
234 *1:233 *1:234 5.178571429
235 *1:234 *1:235 5.178571429
236 *1:235 *1:236 5.178571429
237 *1:236 *1:237 5.178571429
238 *1:237 *1:238 5.178571429
239 *1:238 *1:239 5.178571429
240 *1:239 *1:240 5.178571429
241 *1:240 *1:241 5.178571429
242 *1:241 *1:242 5.178571429
243 *1:242 *1:243 5.178571429
244 *1:243 *1:244 5.178571429
245 *1:244 *1:245 5.178571429
246 *1:245 *1:246 5.178571429
247 *1:246 *1:247 5.178571429
248 *1:247 *1:248 5.178571429
249 *1:248 *1:249 5.178571429
250 *1:249 *1:250 5.178571429
251 *1:250 *1:251 5.178571429
252 *1:251 *1:252 5.178571429
253 *1:252 *1:253 5.178571429
254 *1:253 *1:254 5.178571429
255 *1:254 *1:255 5.178571429
256 *1:255 *1:256 5.178571429
257 *1:256 *1:257 5.178571429
258 *1:257 *1:258 5.178571429
259 *1:258 *1:259 5.178571429
260 *1:259 *1:260 5.178571429
261 *1:260 *1:261 5.178571429
262 *1:261 *1:262 5.178571429
263 *1:262 *1:263 5.178571429
264 *1:263 *1:264 5.178571429
265 *1:264 *1:265 5.178571429
266 *1:265 *1:266 5.178571429
267 *1:266 *1:267 5.178571429
268 *1:267 *1:268 5.178571429
269 *1:268 *1:269 5.178571429
270 *1:269 *1:270 5.178571429
271 *1:270 *1:271 5.178571429
272 *1:271 *1:272 5.178571429
273 *1:272 *1:273 5.178571429
274 *1:273 *1:274 5.178571429
275 *1:274 *1:275 5.178571429
276 *1:275 *1:276 5.178571429
277 *1:276 *1:277 5.178571429
278 *1:277 *1:278 5.178571429
279 *1:278 *1:279 5.178571429
280 *1:279 *1:280 5.178571429
281 *1:280 *1:281 5.178571429
282 *1:281 *1:282 5.178571429
283 *1:282 *1:283 5.178571429
284 *1:283 *1:284 5.178571429
285 *1:284 *1:285 5.178571429
286 *1:285 *1:286 5.178571429
287 *1:286 *1:287 5.178571429
288 *1:287 *1:288 5.178571429
289 *1:288 *1:289 5.178571429
290 *1:289 *1:290 5.178571429
291 *1:290 *1:291 5.178571429
292 *1:291 *1:292 5.178571429
293 *1:292 *1:293 5.178571429
294 *1:293 *1:294 5.178571429
295 *1:294 *1:295 5.178571429
296 *1:295 *1:296 5.178571429
297 *1:296 *1:297 5.178571429
298 *1:297 *1:298 5.178571429
299 *1:298 *1:299 5.178571429
300 *1:299 *1:300 5.178571429
301 *1:300 *1:301 5.178571429
302 *1:301 *1:302 5.178571429
303 *1:302 *1:303 5.178571429
304 *1:303 *1:304 5.178571429
305 *1:304 *1:305 5.178571429
306 *1:305 *1:306 5.178571429
307 *1:306 *1:307 5.178571429
308 *1:307 *1:308 5.178571429
309 *1:308 *1:309 5.178571429
310 *1:309 *1:310 5.178571429
311 *1:310 *1:311 5.178571429
312 *1:311 *1:312 5.178571429
313 *1:312 *1:313 5.178571429
314 *1:313 *1:314 5.178571429
315 *1:314 *1:315 5.178571429
316 *1:315 *1:316 5.178571429
317 *1:316 *1:317 5.178571429
318 *1:317 *1:318 5.178571429
319 *1:318 *1:319 5.178571429
320 *1:319 *1:320 5.178571429
321 *1:320 *1:321 5.178571429
322 *1:321 *1:322 5.178571429
323 *1:322 *1:323 5.178571429
324 *1:323 *1:324 5.178571429
325 *1:324 *1:325 5.178571429
326 *1:325 *1:326 5.178571429
327 *1:326 *1:327 5.178571429
328 *1:327 *1:328 5.178571429
329 *1:328 *1:329 5.178571429
330 *1:329 *1:330 5.178571429
331 *1:330 *1:331 5.178571429
332 *1:331 *1:332 5.178571429
333 *1:332 *1:333 5.178571429
334 *1:333 *1:334 5.178571429
335 *1:334 *1:335 5.178571429
336 *1:335 *1:336 5.178571429
337 *1:336 *1:337 5.178571429
338 *1:337 *1:338 5.178571429
339 *1:338 *1:339 5.178571429
340 *1:339 *1:340 5.178571429
341 *1:340 *1:341 5.178571429
342 *1:341 *1:342 5.178571429
343 *1:342 *1:343 5.178571429
344 *1:343 *1:344 5.178571429
345 *1:344 *1:345 5.178571429
346 *1:345 *1:346 5.178571429
347 *1:346 *1:347 5.178571429
348 *1:347 *1:348 5.178571429
349 *1:348 *1:349 5.178571429
350 *1:349 *1:350 5.178571429
351 *1:350 *1:351 5.178571429
352 *1:351 *1:352 5.178571429
353 *1:352 *1:353 5.178571429
354 *1:353 *1:354 5.178571429
355 *1:354 *1:355 5.178571429
356 *1:355 *1:356 5.178571429
357 *1:356 *1:357 5.178571429
358 *1:357 *1:358 5.178571429
359 *1:358 *1:359 5.178571429
360 *1:359 *1:360 5.178571429
361 *1:360 *1:361 5.178571429
362 *1:361 *1:362 5.178571429
363 *1:362 *1:363 5.178571429
364 *1:363 *1:364 5.178571429
365 *1:364 *1:365 5.178571429
366 *1:365 *1:366 5.178571429
367 *1:366 *1:367 5.178571429
368 *1:367 *1:368 5.178571429
369 *1:368 *1:369 5.178571429
370 *1:369 *1:370 5.178571429
371 *1:370 *1:371 5.178571429
372 *1:371 *1:372 5.178571429
373 *1:372 *1:373 5.178571429
374 *1:373 *1:374 5.178571429
375 *1:374 *1:375 5.178571429
376 *1:375 *1:376 5.178571429
377 *1:376 *1:377 5.178571429
378 *1:377 *1:378 5.178571429
379 *1:378 *1:379 5.178571429
380 *1:379 *1:380 5.178571429
381 *1:380 *1:381 5.178571429
382 *1:381 *1:382 5.178571429
383 *1:382 *1:383 5.178571429
384 *1:383 *1:384 5.178571429
385 *1:384 *1:385 5.178571429
386 *1:385 *1:386 5.178571429
387 *1:386 *1:387 5.178571429
388 *1:387 *1:388 5.178571429
389 *1:388 *1:389 5.178571429
390 *1:389 *1:390 5.178571429
391 *1:390 *1:391 5.178571429
392 *1:391 *1:392 5.178571429
393 *1:392 *1:393 5.178571429
394 *1:393 *1:394 5.178571429
395 *1:394 *1:395 5.178571429
396 *1:395 *1:396 5.178571429
397 *1:396 *1:397 5.178571429
398 *1:397 *1:398 5.178571429
399 *1:398 *1:399 5.178571429
400 *1:399 *1:400 5.178571429
401 *1:400 *1:401 5.178571429
402 *1:401 *1:402 5.178571429
403 *1:402 *1:403 5.178571429
404 *1:403 *1:404 5.178571429
405 *1:404 *1:405 5.178571429
406 *1:405 *1:406 5.178571429
407 *1:406 *1:407 5.178571429
408 *1:407 *1:408 5.178571429
409 *1:408 *1:409 5.178571429
410 *1:409 *1:410 5.178571429
411 *1:410 *1:411 5.178571429
412 *1:411 *1:412 5.178571429
413 *1:412 *1:413 5.178571429
414 *1:413 *1:414 5.178571429
415 *1:414 *1:415 5.178571429
416 *1:415 *1:416 5.178571429
417 *1:416 *1:417 5.178571429
418 *1:417 *1:418 5.178571429
419 *1:418 *1:419 5.178571429
420 *1:419 *1:420 5.178571429
421 *1:420 *1:421 5.178571429
422 *1:421 *1:422 5.178571429
423 *1:422 *1:423 5.178571429
424 *1:423 *1:424 5.178571429
425 *1:424 *1:425 5.178571429
426 *1:425 *1:426 5.178571429
427 *1:426 *1:427 5.178571429
428 *1:427 *1:428 5.178571429
429 *1:428 *1:429 5.178571429
430 *1:429 *1:430 5.178571429
431 *1:430 *1:431 5.178571429
432 *1:431 *1:432 5.178571429
433 *1:432 *1:433 5.178571429
434 *1:433 *1:434 5.178571429
435 *1:434 *1:435 5.178571429
436 *1:435 *1:436 5.178571429
437 *1:436 *1:437 5.178571429
438 *1:437 *1:438 5.178571429
439 *1:438 *1:439 5.178571429
440 *1:439 *1:440 5.178571429
441 *1:440 *1:441 5.178571429
442 *1:441 *1:442 5.178571429
443 *1:442 *1:443 5.178571429
444 *1:443 *1:444 5.178571429
445 *1:444 *1:445 5.178571429
446 *1:445 *1:446 5.178571429
447 *1:446 *1:447 5.178571429
448 *1:447 *1:448 5.178571429
449 *1:448 *1:449 5.178571429
450 *1:449 *1:450 5.178571429
451 *1:450 *1:451 5.178571429
452 *1:451 *1:452 5.178571429
453 *1:452 *1:453 5.178571429
454 *1:453 *1:454 5.178571429
455 *1:454 *1:455 5.178571429
456 *1:455 *1:456 5.178571429
457 *1:456 *1:457 5.178571429
458 *1:457 *1:458 5.178571429
459 *1:458 *1:459 5.178571429
460 *1:459 *1:460 5.178571429
461 *1:460 *1:461 5.178571429
462 *1:461 *1:462 5.178571429
463 *1:462 *1:463 5.178571429
464 *1:463 *1:464 5.178571429
465 *1:464 *1:465 5.178571429
466 *1:465 *1:466 5.178571429
467 *1:466 *1:467 5.178571429
468 *1:467 *1:468 5.178571429
469 *1:468 *1:469 5.178571429
470 *1:469 *1:470 5.178571429
471 *1:470 *1:471 5.178571429
472 *1:471 *1:472 5.178571429
473 *1:472 *1:473 5.178571429
474 *1:473 *1:474 5.178571429
475 *1:474 *1:475 5.178571429
476 *1:475 *1:476 5.178571429
477 *1:476 *1:477 5.178571429
478 *1:477 *1:478 5.178571429
479 *1:478 *1:479 5.178571429
480 *1:479 *1:480 5.178571429
481 *1:480 *1:481 5.178571429
482 *1:481 *1:482 5.178571429
483 *1:482 *1:483 5.178571429
484 *1:483 *1:484 5.178571429
485 *1:484 *1:485 5.178571429
486 *1:485 *1:486 5.178571429
487 *1:486 *1:487 5.178571429
488 *1:487 *1:488 5.178571429
489 *1:488 *1:489 5.178571429
490 *1:489 *1:490 5.178571429
491 *1:490 *1:491 5.178571429
492 *1:491 *1:492 5.178571429
493 *1:492 *1:493 5.178571429
494 *1:493 *1:494 5.178571429
495 *1:494 *1:495 5.178571429
496 *1:495 *1:496 5.178571429
497 *1:496 *1:497 5.178571429
498 *1:497 *1:498 5.178571429
499 *1:498 *1:499 5.178571429
500 *1:499 *1:500 5.178571429
501 *1:500 *1:501 5.178571429
502 *1:501 *1:502 5.178571429
503 *1:502 *1:503 5.178571429
504 *1:503 *1:504 5.178571429
505 *1:504 *1:505 5.178571429
506 *1:505 *1:506 5.178571429
507 *1:506 *1:507 5.178571429
508 *1:507 *1:508 5.178571429
509 *1:508 *1:509 5.178571429
510 *1:509 *1:510 5.178571429
511 *1:510 *1:511 5.178571429
512 *1:511 *1:512 5.178571429
513 *1:512 *1:513 5.178571429
514 *1:513 *1:514 5.178571429
515 *1:514 *1:515 5.178571429
516 *1:515 *1:516 5.178571429
517 *1:516 *1:517 5.178571429
518 *1:517 *1:518 5.178571429
519 *1:518 *1:519 5.178571429
520 *1:519 *1:520 5.178571429
521 *1:520 *1:521 5.178571429
522 *1:521 *1:522 5.178571429
523 *1:522 *1:523 5.178571429
524 *1:523 *1:524 5.178571429
525 *1:524 *1:525 5.178571429
526 *1:525 *1:526 5.178571429
527 *1:526 *1:527 5.178571429
528 *1:527 *1:528 5.178571429
529 *1:528 *1:529 5.178571429
530 *1:529 *1:530 5.178571429
531 *1:530 *1:531 5.178571429
532 *1:531 *1:532 5.178571429
533 *1:532 *1:533 5.178571429
534 *1:533 *1:534 5.178571429
535 *1:534 *1:535 5.178571429
536 *1:535 *1:536 5.178571429
537 *1:536 *1:537 5.178571429
538 *1:537 *1:538 5.178571429
539 *1:538 *1:539 5.178571429
540 *1:539 *1:540 5.178571429
541 *1:540 *1:541 5.178571429
542 *1:541 *1:542 5.178571429
543 *1:542 *1:543 5.178571429
544 *1:543 *1:544 5.178571429
545 *1:544 *1:545 5.178571429
546 *1:545 *1:546 5.178571429
547 *1:546 *1:547 5.178571429
548 *1:547 *1:548 5.178571429
549 *1:548 *1:549 5.178571429
550 *1:549 *1:550 5.178571429
551 *1:550 *1:551 5.178571429
552 *1:551 *1:552 5.178571429
553 *1:552 *1:553 5.178571429
554 *1:553 *1:554 5.178571429
555 *1:554 *1:555 5.178571429
556 *1:555 *1:556 5.178571429
557 *1:556 *1:557 5.178571429
558 *1:557 *1:558 5.178571429
559 *1:558 *1:559 5.178571429
560 *1:559 *1:560 5.178571429
561 *1:560 *1:561 5.178571429
562 *1:561 *1:562 5.178571429
563 *1:562 *1:563 5.178571429
564 *1:563 *1:564 5.178571429
565 *1:564 *1:565 5.178571429
566 *1:565 *1:566 5.178571429
567 *1:566 *1:567 5.178571429
568 *1:567 *1:568 5.178571429
569 *1:568 *1:569 5.178571429
570 *1:569 *1:570 5.178571429
571 *1:570 *1:571 5.178571429
572 *1:571 *1:572 5.178571429
573 *1:572 *1:573 5.178571429
574 *1:573 *1:574 5.178571429
575 *1:574 *1:575 5.178571429
576 *1:575 *1:576 5.178571429
577 *1:576 *1:577 5.178571429
578 *1:577 *1:578 5.178571429
579 *1:578 *1:579 5.178571429
580 *1:579 *1:580 5.178571429
581 *1:580 *1:581 5.178571429
582 *1:581 *1:582 5.178571429
583 *1:582 *1:583 5.178571429
584 *1:583 *1:584 5.178571429
585 *1:584 *1:585 5.178571429
586 *1:585 *1:586 5.178571429
587 *1:586 *1:587 5.178571429
588 *1:587 *1:588 5.178571429
589 *1:588 *1:589 5.178571429
590 *1:589 *1:590 5.178571429
591 *1:590 *1:591 5.178571429
592 *1:591 *1:592 5.178571429
593 *1:592 *1:593 5.178571429
594 *1:593 *1:594 5.178571429
595 *1:594 *1:595 5.178571429
596 *1:595 *1:596 5.178571429
597 *1:596 *1:597 5.178571429
598 *1:597 *1:598 5.178571429
599 *1:598 *1:599 5.178571429
600 *1:599 *3:A 5.178571429
*END
