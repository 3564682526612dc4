* ladder: RC test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* A uniform met2 RC ladder of 600 sections of 5 um: one driver at one end, one sink at the other.
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef
* Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um in pi cells,
* values rounded to 10 significant digits.
* met2: RPERSQ 0.145 ohm/sq, CPERSQDIST 1.69423e-5 pF/um2, EDGECAPACITANCE 3.7759e-5 pF/um, WIDTH 0.14 um -> 1.035714286 ohm/um, 0.077889922 fF/um
* pin access vias left out
* 601 nodes, total R 3107.142857 ohm, total C 233.669766 fF,
* Elmore delay (ps, ideal step at drv_Y): s1_A 363
.subckt ladder drv_Y s1_A
* met2 3000 um, 600 cells of 5 um
R1 drv_Y n1 5.178571429 $ driver end
R2 n1 n2 5.178571429
R3 n2 n3 5.178571429
R4 n3 n4 5.178571429
R5 n4 n5 5.178571429
R6 n5 n6 5.178571429
R7 n6 n7 5.178571429
R8 n7 n8 5.178571429
R9 n8 n9 5.178571429
R10 n9 n10 5.178571429
R11 n10 n11 5.178571429
R12 n11 n12 5.178571429
R13 n12 n13 5.178571429
R14 n13 n14 5.178571429
R15 n14 n15 5.178571429
R16 n15 n16 5.178571429
R17 n16 n17 5.178571429
R18 n17 n18 5.178571429
R19 n18 n19 5.178571429
R20 n19 n20 5.178571429
R21 n20 n21 5.178571429
R22 n21 n22 5.178571429
R23 n22 n23 5.178571429
R24 n23 n24 5.178571429
R25 n24 n25 0.005178571429k
R26 n25 n26 5.178571429
R27 n26 n27 5.178571429
R28 n27 n28 5.178571429
R29 n28 n29 5.178571429
R30 n29 n30 5.178571429
R31 n30 n31 5.178571429
R32 n31 n32 5.178571429
R33 n32 n33 5.178571429
R34 n33 n34 5.178571429
R35 n34 n35 5.178571429
R36 n35 n36 5.178571429
R37 n36 n37 5.178571429
R38 n37 n38 5.178571429
R39 n38 n39 5.178571429
R40 n39 n40
+ 5.178571429
R41 n40 n41 5.178571429
R42 n41 n42 5.178571429
R43 n42 n43 5.178571429
R44 n43 n44 5.178571429
R45 n44 n45 5.178571429
R46 n45 n46 5.178571429
R47 n46 n47 5.178571429
R48 n47 n48 5.178571429
R49 n48 n49 5.178571429
R50 n49 n50 0.005178571429k
R51 n50 n51 5.178571429
R52 n51 n52 5.178571429
R53 n52 n53 5.178571429
R54 n53 n54 5.178571429
R55 n54 n55 5.178571429
R56 n55 n56 5.178571429
R57 n56 n57 5.178571429
R58 n57 n58 5.178571429
R59 n58 n59 5.178571429
R60 n59 n60 5.178571429
R61 n60 n61 5.178571429
R62 n61 n62 5.178571429
R63 n62 n63 5.178571429
R64 n63 n64 5.178571429
R65 n64 n65 5.178571429
R66 n65 n66 5.178571429
R67 n66 n67 5.178571429
R68 n67 n68 5.178571429
R69 n68 n69 5.178571429
R70 n69 n70 5.178571429
R71 n70 n71 5.178571429
R72 n71 n72 5.178571429
R73 n72 n73 5.178571429
R74 n73 n74 5.178571429
R75 n74 n75 0.005178571429k
R76 n75 n76 5.178571429
R77 n76 n77 5.178571429
R78 n77 n78 5.178571429
R79 n78 n79 5.178571429
R80 n79 n80
+ 5.178571429
R81 n80 n81 5.178571429
R82 n81 n82 5.178571429
R83 n82 n83 5.178571429
R84 n83 n84 5.178571429
R85 n84 n85 5.178571429
R86 n85 n86 5.178571429
R87 n86 n87 5.178571429
R88 n87 n88 5.178571429
R89 n88 n89 5.178571429
R90 n89 n90 5.178571429
R91 n90 n91 5.178571429
R92 n91 n92 5.178571429
R93 n92 n93 5.178571429
R94 n93 n94 5.178571429
R95 n94 n95 5.178571429
R96 n95 n96 5.178571429
R97 n96 n97 5.178571429
R98 n97 n98 5.178571429
R99 n98 n99 5.178571429
R100 n99 n100 0.005178571429k
R101 n100 n101 5.178571429
R102 n101 n102 5.178571429
R103 n102 n103 5.178571429
R104 n103 n104 5.178571429
R105 n104 n105 5.178571429
R106 n105 n106 5.178571429
R107 n106 n107 5.178571429
R108 n107 n108 5.178571429
R109 n108 n109 5.178571429
R110 n109 n110 5.178571429
R111 n110 n111 5.178571429
R112 n111 n112 5.178571429
R113 n112 n113 5.178571429
R114 n113 n114 5.178571429
R115 n114 n115 5.178571429
R116 n115 n116 5.178571429
R117 n116 n117 5.178571429
R118 n117 n118 5.178571429
R119 n118 n119 5.178571429
R120 n119 n120
+ 5.178571429
R121 n120 n121 5.178571429
R122 n121 n122 5.178571429
R123 n122 n123 5.178571429
R124 n123 n124 5.178571429
R125 n124 n125 0.005178571429k
R126 n125 n126 5.178571429
R127 n126 n127 5.178571429
R128 n127 n128 5.178571429
R129 n128 n129 5.178571429
R130 n129 n130 5.178571429
R131 n130 n131 5.178571429
R132 n131 n132 5.178571429
R133 n132 n133 5.178571429
R134 n133 n134 5.178571429
R135 n134 n135 5.178571429
R136 n135 n136 5.178571429
R137 n136 n137 5.178571429
R138 n137 n138 5.178571429
R139 n138 n139 5.178571429
R140 n139 n140 5.178571429
R141 n140 n141 5.178571429
R142 n141 n142 5.178571429
R143 n142 n143 5.178571429
R144 n143 n144 5.178571429
R145 n144 n145 5.178571429
R146 n145 n146 5.178571429
R147 n146 n147 5.178571429
R148 n147 n148 5.178571429
R149 n148 n149 5.178571429
R150 n149 n150 0.005178571429k
R151 n150 n151 5.178571429
R152 n151 n152 5.178571429
R153 n152 n153 5.178571429
R154 n153 n154 5.178571429
R155 n154 n155 5.178571429
R156 n155 n156 5.178571429
R157 n156 n157 5.178571429
R158 n157 n158 5.178571429
R159 n158 n159 5.178571429
R160 n159 n160
+ 5.178571429
R161 n160 n161 5.178571429
R162 n161 n162 5.178571429
R163 n162 n163 5.178571429
R164 n163 n164 5.178571429
R165 n164 n165 5.178571429
R166 n165 n166 5.178571429
R167 n166 n167 5.178571429
R168 n167 n168 5.178571429
R169 n168 n169 5.178571429
R170 n169 n170 5.178571429
R171 n170 n171 5.178571429
R172 n171 n172 5.178571429
R173 n172 n173 5.178571429
R174 n173 n174 5.178571429
R175 n174 n175 0.005178571429k
R176 n175 n176 5.178571429
R177 n176 n177 5.178571429
R178 n177 n178 5.178571429
R179 n178 n179 5.178571429
R180 n179 n180 5.178571429
R181 n180 n181 5.178571429
R182 n181 n182 5.178571429
R183 n182 n183 5.178571429
R184 n183 n184 5.178571429
R185 n184 n185 5.178571429
R186 n185 n186 5.178571429
R187 n186 n187 5.178571429
R188 n187 n188 5.178571429
R189 n188 n189 5.178571429
R190 n189 n190 5.178571429
R191 n190 n191 5.178571429
R192 n191 n192 5.178571429
R193 n192 n193 5.178571429
R194 n193 n194 5.178571429
R195 n194 n195 5.178571429
R196 n195 n196 5.178571429
R197 n196 n197 5.178571429
R198 n197 n198 5.178571429
R199 n198 n199 5.178571429
R200 n199 n200
+ 0.005178571429k
R201 n200 n201 5.178571429
R202 n201 n202 5.178571429
R203 n202 n203 5.178571429
R204 n203 n204 5.178571429
R205 n204 n205 5.178571429
R206 n205 n206 5.178571429
R207 n206 n207 5.178571429
R208 n207 n208 5.178571429
R209 n208 n209 5.178571429
R210 n209 n210 5.178571429
R211 n210 n211 5.178571429
R212 n211 n212 5.178571429
R213 n212 n213 5.178571429
R214 n213 n214 5.178571429
R215 n214 n215 5.178571429
R216 n215 n216 5.178571429
R217 n216 n217 5.178571429
R218 n217 n218 5.178571429
R219 n218 n219 5.178571429
R220 n219 n220 5.178571429
R221 n220 n221 5.178571429
R222 n221 n222 5.178571429
R223 n222 n223 5.178571429
R224 n223 n224 5.178571429
R225 n224 n225 0.005178571429k
R226 n225 n226 5.178571429
R227 n226 n227 5.178571429
R228 n227 n228 5.178571429
R229 n228 n229 5.178571429
R230 n229 n230 5.178571429
R231 n230 n231 5.178571429
R232 n231 n232 5.178571429
R233 n232 n233 5.178571429
R234 n233 n234 5.178571429
R235 n234 n235 5.178571429
R236 n235 n236 5.178571429
R237 n236 n237 5.178571429
R238 n237 n238 5.178571429
R239 n238 n239 5.178571429
R240 n239 n240
+ 5.178571429
R241 n240 n241 5.178571429
R242 n241 n242 5.178571429
R243 n242 n243 5.178571429
R244 n243 n244 5.178571429
R245 n244 n245 5.178571429
R246 n245 n246 5.178571429
R247 n246 n247 5.178571429
R248 n247 n248 5.178571429
R249 n248 n249 5.178571429
R250 n249 n250 0.005178571429k
R251 n250 n251 5.178571429
R252 n251 n252 5.178571429
R253 n252 n253 5.178571429
R254 n253 n254 5.178571429
R255 n254 n255 5.178571429
R256 n255 n256 5.178571429
R257 n256 n257 5.178571429
R258 n257 n258 5.178571429
R259 n258 n259 5.178571429
R260 n259 n260 5.178571429
R261 n260 n261 5.178571429
R262 n261 n262 5.178571429
R263 n262 n263 5.178571429
R264 n263 n264 5.178571429
R265 n264 n265 5.178571429
R266 n265 n266 5.178571429
R267 n266 n267 5.178571429
R268 n267 n268 5.178571429
R269 n268 n269 5.178571429
R270 n269 n270 5.178571429
R271 n270 n271 5.178571429
R272 n271 n272 5.178571429
R273 n272 n273 5.178571429
R274 n273 n274 5.178571429
R275 n274 n275 0.005178571429k
R276 n275 n276 5.178571429
R277 n276 n277 5.178571429
R278 n277 n278 5.178571429
R279 n278 n279 5.178571429
R280 n279 n280
+ 5.178571429
R281 n280 n281 5.178571429
R282 n281 n282 5.178571429
R283 n282 n283 5.178571429
R284 n283 n284 5.178571429
R285 n284 n285 5.178571429
R286 n285 n286 5.178571429
R287 n286 n287 5.178571429
R288 n287 n288 5.178571429
R289 n288 n289 5.178571429
R290 n289 n290 5.178571429
R291 n290 n291 5.178571429
R292 n291 n292 5.178571429
R293 n292 n293 5.178571429
R294 n293 n294 5.178571429
R295 n294 n295 5.178571429
R296 n295 n296 5.178571429
R297 n296 n297 5.178571429
R298 n297 n298 5.178571429
R299 n298 n299 5.178571429
R300 n299 n300 0.005178571429k
R301 n300 n301 5.178571429
R302 n301 n302 5.178571429
R303 n302 n303 5.178571429
R304 n303 n304 5.178571429
R305 n304 n305 5.178571429
R306 n305 n306 5.178571429
R307 n306 n307 5.178571429
R308 n307 n308 5.178571429
R309 n308 n309 5.178571429
R310 n309 n310 5.178571429
R311 n310 n311 5.178571429
R312 n311 n312 5.178571429
R313 n312 n313 5.178571429
R314 n313 n314 5.178571429
R315 n314 n315 5.178571429
R316 n315 n316 5.178571429
R317 n316 n317 5.178571429
R318 n317 n318 5.178571429
R319 n318 n319 5.178571429
R320 n319 n320
+ 5.178571429
R321 n320 n321 5.178571429
R322 n321 n322 5.178571429
R323 n322 n323 5.178571429
R324 n323 n324 5.178571429
R325 n324 n325 0.005178571429k
R326 n325 n326 5.178571429
R327 n326 n327 5.178571429
R328 n327 n328 5.178571429
R329 n328 n329 5.178571429
R330 n329 n330 5.178571429
R331 n330 n331 5.178571429
R332 n331 n332 5.178571429
R333 n332 n333 5.178571429
R334 n333 n334 5.178571429
R335 n334 n335 5.178571429
R336 n335 n336 5.178571429
R337 n336 n337 5.178571429
R338 n337 n338 5.178571429
R339 n338 n339 5.178571429
R340 n339 n340 5.178571429
R341 n340 n341 5.178571429
R342 n341 n342 5.178571429
R343 n342 n343 5.178571429
R344 n343 n344 5.178571429
R345 n344 n345 5.178571429
R346 n345 n346 5.178571429
R347 n346 n347 5.178571429
R348 n347 n348 5.178571429
R349 n348 n349 5.178571429
R350 n349 n350 0.005178571429k
R351 n350 n351 5.178571429
R352 n351 n352 5.178571429
R353 n352 n353 5.178571429
R354 n353 n354 5.178571429
R355 n354 n355 5.178571429
R356 n355 n356 5.178571429
R357 n356 n357 5.178571429
R358 n357 n358 5.178571429
R359 n358 n359 5.178571429
R360 n359 n360
+ 5.178571429
R361 n360 n361 5.178571429
R362 n361 n362 5.178571429
R363 n362 n363 5.178571429
R364 n363 n364 5.178571429
R365 n364 n365 5.178571429
R366 n365 n366 5.178571429
R367 n366 n367 5.178571429
R368 n367 n368 5.178571429
R369 n368 n369 5.178571429
R370 n369 n370 5.178571429
R371 n370 n371 5.178571429
R372 n371 n372 5.178571429
R373 n372 n373 5.178571429
R374 n373 n374 5.178571429
R375 n374 n375 0.005178571429k
R376 n375 n376 5.178571429
R377 n376 n377 5.178571429
R378 n377 n378 5.178571429
R379 n378 n379 5.178571429
R380 n379 n380 5.178571429
R381 n380 n381 5.178571429
R382 n381 n382 5.178571429
R383 n382 n383 5.178571429
R384 n383 n384 5.178571429
R385 n384 n385 5.178571429
R386 n385 n386 5.178571429
R387 n386 n387 5.178571429
R388 n387 n388 5.178571429
R389 n388 n389 5.178571429
R390 n389 n390 5.178571429
R391 n390 n391 5.178571429
R392 n391 n392 5.178571429
R393 n392 n393 5.178571429
R394 n393 n394 5.178571429
R395 n394 n395 5.178571429
R396 n395 n396 5.178571429
R397 n396 n397 5.178571429
R398 n397 n398 5.178571429
R399 n398 n399 5.178571429
R400 n399 n400
+ 0.005178571429k
R401 n400 n401 5.178571429
R402 n401 n402 5.178571429
R403 n402 n403 5.178571429
R404 n403 n404 5.178571429
R405 n404 n405 5.178571429
R406 n405 n406 5.178571429
R407 n406 n407 5.178571429
R408 n407 n408 5.178571429
R409 n408 n409 5.178571429
R410 n409 n410 5.178571429
R411 n410 n411 5.178571429
R412 n411 n412 5.178571429
R413 n412 n413 5.178571429
R414 n413 n414 5.178571429
R415 n414 n415 5.178571429
R416 n415 n416 5.178571429
R417 n416 n417 5.178571429
R418 n417 n418 5.178571429
R419 n418 n419 5.178571429
R420 n419 n420 5.178571429
R421 n420 n421 5.178571429
R422 n421 n422 5.178571429
R423 n422 n423 5.178571429
R424 n423 n424 5.178571429
R425 n424 n425 0.005178571429k
R426 n425 n426 5.178571429
R427 n426 n427 5.178571429
R428 n427 n428 5.178571429
R429 n428 n429 5.178571429
R430 n429 n430 5.178571429
R431 n430 n431 5.178571429
R432 n431 n432 5.178571429
R433 n432 n433 5.178571429
R434 n433 n434 5.178571429
R435 n434 n435 5.178571429
R436 n435 n436 5.178571429
R437 n436 n437 5.178571429
R438 n437 n438 5.178571429
R439 n438 n439 5.178571429
R440 n439 n440
+ 5.178571429
R441 n440 n441 5.178571429
R442 n441 n442 5.178571429
R443 n442 n443 5.178571429
R444 n443 n444 5.178571429
R445 n444 n445 5.178571429
R446 n445 n446 5.178571429
R447 n446 n447 5.178571429
R448 n447 n448 5.178571429
R449 n448 n449 5.178571429
R450 n449 n450 0.005178571429k
R451 n450 n451 5.178571429
R452 n451 n452 5.178571429
R453 n452 n453 5.178571429
R454 n453 n454 5.178571429
R455 n454 n455 5.178571429
R456 n455 n456 5.178571429
R457 n456 n457 5.178571429
R458 n457 n458 5.178571429
R459 n458 n459 5.178571429
R460 n459 n460 5.178571429
R461 n460 n461 5.178571429
R462 n461 n462 5.178571429
R463 n462 n463 5.178571429
R464 n463 n464 5.178571429
R465 n464 n465 5.178571429
R466 n465 n466 5.178571429
R467 n466 n467 5.178571429
R468 n467 n468 5.178571429
R469 n468 n469 5.178571429
R470 n469 n470 5.178571429
R471 n470 n471 5.178571429
R472 n471 n472 5.178571429
R473 n472 n473 5.178571429
R474 n473 n474 5.178571429
R475 n474 n475 0.005178571429k
R476 n475 n476 5.178571429
R477 n476 n477 5.178571429
R478 n477 n478 5.178571429
R479 n478 n479 5.178571429
R480 n479 n480
+ 5.178571429
R481 n480 n481 5.178571429
R482 n481 n482 5.178571429
R483 n482 n483 5.178571429
R484 n483 n484 5.178571429
R485 n484 n485 5.178571429
R486 n485 n486 5.178571429
R487 n486 n487 5.178571429
R488 n487 n488 5.178571429
R489 n488 n489 5.178571429
R490 n489 n490 5.178571429
R491 n490 n491 5.178571429
R492 n491 n492 5.178571429
R493 n492 n493 5.178571429
R494 n493 n494 5.178571429
R495 n494 n495 5.178571429
R496 n495 n496 5.178571429
R497 n496 n497 5.178571429
R498 n497 n498 5.178571429
R499 n498 n499 5.178571429
R500 n499 n500 0.005178571429k
R501 n500 n501 5.178571429
R502 n501 n502 5.178571429
R503 n502 n503 5.178571429
R504 n503 n504 5.178571429
R505 n504 n505 5.178571429
R506 n505 n506 5.178571429
R507 n506 n507 5.178571429
R508 n507 n508 5.178571429
R509 n508 n509 5.178571429
R510 n509 n510 5.178571429
R511 n510 n511 5.178571429
R512 n511 n512 5.178571429
R513 n512 n513 5.178571429
R514 n513 n514 5.178571429
R515 n514 n515 5.178571429
R516 n515 n516 5.178571429
R517 n516 n517 5.178571429
R518 n517 n518 5.178571429
R519 n518 n519 5.178571429
R520 n519 n520
+ 5.178571429
R521 n520 n521 5.178571429
R522 n521 n522 5.178571429
R523 n522 n523 5.178571429
R524 n523 n524 5.178571429
R525 n524 n525 0.005178571429k
R526 n525 n526 5.178571429
R527 n526 n527 5.178571429
R528 n527 n528 5.178571429
R529 n528 n529 5.178571429
R530 n529 n530 5.178571429
R531 n530 n531 5.178571429
R532 n531 n532 5.178571429
R533 n532 n533 5.178571429
R534 n533 n534 5.178571429
R535 n534 n535 5.178571429
R536 n535 n536 5.178571429
R537 n536 n537 5.178571429
R538 n537 n538 5.178571429
R539 n538 n539 5.178571429
R540 n539 n540 5.178571429
R541 n540 n541 5.178571429
R542 n541 n542 5.178571429
R543 n542 n543 5.178571429
R544 n543 n544 5.178571429
R545 n544 n545 5.178571429
R546 n545 n546 5.178571429
R547 n546 n547 5.178571429
R548 n547 n548 5.178571429
R549 n548 n549 5.178571429
R550 n549 n550 0.005178571429k
R551 n550 n551 5.178571429
R552 n551 n552 5.178571429
R553 n552 n553 5.178571429
R554 n553 n554 5.178571429
R555 n554 n555 5.178571429
R556 n555 n556 5.178571429
R557 n556 n557 5.178571429
R558 n557 n558 5.178571429
R559 n558 n559 5.178571429
R560 n559 n560
+ 5.178571429
R561 n560 n561 5.178571429
R562 n561 n562 5.178571429
R563 n562 n563 5.178571429
R564 n563 n564 5.178571429
R565 n564 n565 5.178571429
R566 n565 n566 5.178571429
R567 n566 n567 5.178571429
R568 n567 n568 5.178571429
R569 n568 n569 5.178571429
R570 n569 n570 5.178571429
R571 n570 n571 5.178571429
R572 n571 n572 5.178571429
R573 n572 n573 5.178571429
R574 n573 n574 5.178571429
R575 n574 n575 0.005178571429k
R576 n575 n576 5.178571429
R577 n576 n577 5.178571429
R578 n577 n578 5.178571429
R579 n578 n579 5.178571429
R580 n579 n580 5.178571429
R581 n580 n581 5.178571429
R582 n581 n582 5.178571429
R583 n582 n583 5.178571429
R584 n583 n584 5.178571429
R585 n584 n585 5.178571429
R586 n585 n586 5.178571429
R587 n586 n587 5.178571429
R588 n587 n588 5.178571429
R589 n588 n589 5.178571429
R590 n589 n590 5.178571429
R591 n590 n591 5.178571429
R592 n591 n592 5.178571429
R593 n592 n593 5.178571429
R594 n593 n594 5.178571429
R595 n594 n595 5.178571429
R596 n595 n596 5.178571429
R597 n596 n597 5.178571429
R598 n597 n598 5.178571429
R599 n598 n599 5.178571429
R600 n599 s1_A
+ 0.005178571429k
* node capacitance to ground: the pi halves of the adjacent cells
C1 drv_Y 0 0.194724805f
C2 n1
+ 0 0.38944961f
C3 n2 0 0.38944961f
C4 n3 0 0.38944961f
C5 n4 0 0.38944961f
C6 n5 0 0.38944961f
C7 n6 0 0.38944961f
C8 n7 0 0.38944961f
C9 n8 0 0.38944961f
C10 n9 0 0.38944961f
C11 n10 0 0.38944961f
C12 n11 0 0.38944961f
C13 n12 0 0.38944961f
C14 n13 0 0.38944961f
C15 n14 0 0.38944961f
C16 n15 0 0.38944961f
C17 n16 0 0.38944961f
C18 n17 0 0.38944961f
C19 n18 0 0.38944961f
C20 n19 0 0.38944961f
C21 n20 0 0.38944961f
C22 n21 0 0.38944961f
C23 n22 0 0.38944961f
C24 n23 0 0.38944961f
C25 n24 0 0.38944961f
C26 n25 0 0.38944961f
C27 n26 0 0.38944961f
C28 n27 0 0.38944961f
C29 n28 0 0.38944961f
C30 n29 0 0.38944961f
C31 n30 0 0.38944961f
C32 n31 0 0.38944961f
C33 n32 0 0.38944961f
C34 n33 0 0.38944961f
C35 n34 0 0.38944961f
C36 n35 0 0.38944961f
C37 n36 0 0.38944961f
C38 n37 0 0.38944961f
C39 n38 0 0.38944961f
C40 n39 0 0.38944961f
C41 n40 0 0.38944961f
C42 n41 0 0.38944961f
C43 n42 0 0.38944961f
C44 n43 0 0.38944961f
C45 n44 0 0.38944961f
C46 n45 0 0.38944961f
C47 n46 0 0.38944961f
C48 n47 0 0.38944961f
C49 n48 0 0.38944961f
C50 n49 0 0.38944961f
C51 n50 0 0.38944961f
C52 n51 0 0.38944961f
C53 n52 0 0.38944961f
C54 n53 0 0.38944961f
C55 n54 0 0.38944961f
C56 n55 0 0.38944961f
C57 n56 0 0.38944961f
C58 n57 0 0.38944961f
C59 n58 0 0.38944961f
C60 n59 0 0.38944961f
C61 n60 0 0.38944961f
C62 n61 0 0.38944961f
C63 n62 0 0.38944961f
C64 n63 0 0.38944961f
C65 n64 0 0.38944961f
C66 n65 0 0.38944961f
C67 n66 0 0.38944961f
C68 n67 0 0.38944961f
C69 n68 0 0.38944961f
C70 n69 0 0.38944961f
C71 n70 0 0.38944961f
C72 n71 0 0.38944961f
C73 n72 0 0.38944961f
C74 n73 0 0.38944961f
C75 n74 0 0.38944961f
C76 n75 0 0.38944961f
C77 n76 0 0.38944961f
C78 n77 0 0.38944961f
C79 n78 0 0.38944961f
C80 n79 0 0.38944961f
C81 n80 0 0.38944961f
C82 n81 0 0.38944961f
C83 n82 0 0.38944961f
C84 n83 0 0.38944961f
C85 n84 0 0.38944961f
C86 n85 0 0.38944961f
C87 n86 0 0.38944961f
C88 n87 0 0.38944961f
C89 n88 0 0.38944961f
C90 n89 0 0.38944961f
C91 n90 0 0.38944961f
C92 n91 0 0.38944961f
C93 n92 0 0.38944961f
C94 n93 0 0.38944961f
C95 n94 0 0.38944961f
C96 n95 0 0.38944961f
C97 n96 0 0.38944961f
C98 n97 0 0.38944961f
C99 n98 0 0.38944961f
C100 n99 0 0.38944961f
C101 n100 0 0.38944961f
C102 n101 0 0.38944961f
C103 n102 0 0.38944961f
C104 n103 0 0.38944961f
C105 n104 0 0.38944961f
C106 n105 0 0.38944961f
C107 n106 0 0.38944961f
C108 n107 0 0.38944961f
C109 n108 0 0.38944961f
C110 n109 0 0.38944961f
C111 n110 0 0.38944961f
C112 n111 0 0.38944961f
C113 n112 0 0.38944961f
C114 n113 0 0.38944961f
C115 n114 0 0.38944961f
C116 n115 0 0.38944961f
C117 n116 0 0.38944961f
C118 n117 0 0.38944961f
C119 n118 0 0.38944961f
C120 n119 0 0.38944961f
C121 n120 0 0.38944961f
C122 n121 0 0.38944961f
C123 n122 0 0.38944961f
C124 n123 0 0.38944961f
C125 n124 0 0.38944961f
C126 n125 0 0.38944961f
C127 n126 0 0.38944961f
C128 n127 0 0.38944961f
C129 n128 0 0.38944961f
C130 n129 0 0.38944961f
C131 n130 0 0.38944961f
C132 n131 0 0.38944961f
C133 n132 0 0.38944961f
C134 n133 0 0.38944961f
C135 n134 0 0.38944961f
C136 n135 0 0.38944961f
C137 n136 0 0.38944961f
C138 n137 0 0.38944961f
C139 n138 0 0.38944961f
C140 n139 0 0.38944961f
C141 n140 0 0.38944961f
C142 n141 0 0.38944961f
C143 n142 0 0.38944961f
C144 n143 0 0.38944961f
C145 n144 0 0.38944961f
C146 n145 0 0.38944961f
C147 n146 0 0.38944961f
C148 n147 0 0.38944961f
C149 n148 0 0.38944961f
C150 n149 0 0.38944961f
C151 n150 0 0.38944961f
C152 n151 0 0.38944961f
C153 n152 0 0.38944961f
C154 n153 0 0.38944961f
C155 n154 0 0.38944961f
C156 n155 0 0.38944961f
C157 n156 0 0.38944961f
C158 n157 0 0.38944961f
C159 n158 0 0.38944961f
C160 n159 0 0.38944961f
C161 n160 0 0.38944961f
C162 n161 0 0.38944961f
C163 n162 0 0.38944961f
C164 n163 0 0.38944961f
C165 n164 0 0.38944961f
C166 n165 0 0.38944961f
C167 n166 0 0.38944961f
C168 n167 0 0.38944961f
C169 n168 0 0.38944961f
C170 n169 0 0.38944961f
C171 n170 0 0.38944961f
C172 n171 0 0.38944961f
C173 n172 0 0.38944961f
C174 n173 0 0.38944961f
C175 n174 0 0.38944961f
C176 n175 0 0.38944961f
C177 n176 0 0.38944961f
C178 n177 0 0.38944961f
C179 n178 0 0.38944961f
C180 n179 0 0.38944961f
C181 n180 0 0.38944961f
C182 n181 0 0.38944961f
C183 n182 0 0.38944961f
C184 n183 0 0.38944961f
C185 n184 0 0.38944961f
C186 n185 0 0.38944961f
C187 n186 0 0.38944961f
C188 n187 0 0.38944961f
C189 n188 0 0.38944961f
C190 n189 0 0.38944961f
C191 n190 0 0.38944961f
C192 n191 0 0.38944961f
C193 n192 0 0.38944961f
C194 n193 0 0.38944961f
C195 n194 0 0.38944961f
C196 n195 0 0.38944961f
C197 n196 0 0.38944961f
C198 n197 0 0.38944961f
C199 n198 0 0.38944961f
C200 n199 0 0.38944961f
C201 n200 0 0.38944961f
C202 n201 0 0.38944961f
C203 n202 0 0.38944961f
C204 n203 0 0.38944961f
C205 n204 0 0.38944961f
C206 n205 0 0.38944961f
C207 n206 0 0.38944961f
C208 n207 0 0.38944961f
C209 n208 0 0.38944961f
C210 n209 0 0.38944961f
C211 n210 0 0.38944961f
C212 n211 0 0.38944961f
C213 n212 0 0.38944961f
C214 n213 0 0.38944961f
C215 n214 0 0.38944961f
C216 n215 0 0.38944961f
C217 n216 0 0.38944961f
C218 n217 0 0.38944961f
C219 n218 0 0.38944961f
C220 n219 0 0.38944961f
C221 n220 0 0.38944961f
C222 n221 0 0.38944961f
C223 n222 0 0.38944961f
C224 n223 0 0.38944961f
C225 n224 0 0.38944961f
C226 n225 0 0.38944961f
C227 n226 0 0.38944961f
C228 n227 0 0.38944961f
C229 n228 0 0.38944961f
C230 n229 0 0.38944961f
C231 n230 0 0.38944961f
C232 n231 0 0.38944961f
C233 n232 0 0.38944961f
C234 n233 0 0.38944961f
C235 n234 0 0.38944961f
C236 n235 0 0.38944961f
C237 n236 0 0.38944961f
C238 n237 0 0.38944961f
C239 n238 0 0.38944961f
C240 n239 0 0.38944961f
C241 n240 0 0.38944961f
C242 n241 0 0.38944961f
C243 n242 0 0.38944961f
C244 n243 0 0.38944961f
C245 n244 0 0.38944961f
C246 n245 0 0.38944961f
C247 n246 0 0.38944961f
C248 n247 0 0.38944961f
C249 n248 0 0.38944961f
C250 n249 0 0.38944961f
C251 n250 0 0.38944961f
C252 n251 0 0.38944961f
C253 n252 0 0.38944961f
C254 n253 0 0.38944961f
C255 n254 0 0.38944961f
C256 n255 0 0.38944961f
C257 n256 0 0.38944961f
C258 n257 0 0.38944961f
C259 n258 0 0.38944961f
C260 n259 0 0.38944961f
C261 n260 0 0.38944961f
C262 n261 0 0.38944961f
C263 n262 0 0.38944961f
C264 n263 0 0.38944961f
C265 n264 0 0.38944961f
C266 n265 0 0.38944961f
C267 n266 0 0.38944961f
C268 n267 0 0.38944961f
C269 n268 0 0.38944961f
C270 n269 0 0.38944961f
C271 n270 0 0.38944961f
C272 n271 0 0.38944961f
C273 n272 0 0.38944961f
C274 n273 0 0.38944961f
C275 n274 0 0.38944961f
C276 n275 0 0.38944961f
C277 n276 0 0.38944961f
C278 n277 0 0.38944961f
C279 n278 0 0.38944961f
C280 n279 0 0.38944961f
C281 n280 0 0.38944961f
C282 n281 0 0.38944961f
C283 n282 0 0.38944961f
C284 n283 0 0.38944961f
C285 n284 0 0.38944961f
C286 n285 0 0.38944961f
C287 n286 0 0.38944961f
C288 n287 0 0.38944961f
C289 n288 0 0.38944961f
C290 n289 0 0.38944961f
C291 n290 0 0.38944961f
C292 n291 0 0.38944961f
C293 n292 0 0.38944961f
C294 n293 0 0.38944961f
C295 n294 0 0.38944961f
C296 n295 0 0.38944961f
C297 n296 0 0.38944961f
C298 n297 0 0.38944961f
C299 n298 0 0.38944961f
C300 n299 0 0.38944961f
C301 n300 0 0.38944961f
C302 n301 0 0.38944961f
C303 n302 0 0.38944961f
C304 n303 0 0.38944961f
C305 n304 0 0.38944961f
C306 n305 0 0.38944961f
C307 n306 0 0.38944961f
C308 n307 0 0.38944961f
C309 n308 0 0.38944961f
C310 n309 0 0.38944961f
C311 n310 0 0.38944961f
C312 n311 0 0.38944961f
C313 n312 0 0.38944961f
C314 n313 0 0.38944961f
C315 n314 0 0.38944961f
C316 n315 0 0.38944961f
C317 n316 0 0.38944961f
C318 n317 0 0.38944961f
C319 n318 0 0.38944961f
C320 n319 0 0.38944961f
C321 n320 0 0.38944961f
C322 n321 0 0.38944961f
C323 n322 0 0.38944961f
C324 n323 0 0.38944961f
C325 n324 0 0.38944961f
C326 n325 0 0.38944961f
C327 n326 0 0.38944961f
C328 n327 0 0.38944961f
C329 n328 0 0.38944961f
C330 n329 0 0.38944961f
C331 n330 0 0.38944961f
C332 n331 0 0.38944961f
C333 n332 0 0.38944961f
C334 n333 0 0.38944961f
C335 n334 0 0.38944961f
C336 n335 0 0.38944961f
C337 n336 0 0.38944961f
C338 n337 0 0.38944961f
C339 n338 0 0.38944961f
C340 n339 0 0.38944961f
C341 n340 0 0.38944961f
C342 n341 0 0.38944961f
C343 n342 0 0.38944961f
C344 n343 0 0.38944961f
C345 n344 0 0.38944961f
C346 n345 0 0.38944961f
C347 n346 0 0.38944961f
C348 n347 0 0.38944961f
C349 n348 0 0.38944961f
C350 n349 0 0.38944961f
C351 n350 0 0.38944961f
C352 n351 0 0.38944961f
C353 n352 0 0.38944961f
C354 n353 0 0.38944961f
C355 n354 0 0.38944961f
C356 n355 0 0.38944961f
C357 n356 0 0.38944961f
C358 n357 0 0.38944961f
C359 n358 0 0.38944961f
C360 n359 0 0.38944961f
C361 n360 0 0.38944961f
C362 n361 0 0.38944961f
C363 n362 0 0.38944961f
C364 n363 0 0.38944961f
C365 n364 0 0.38944961f
C366 n365 0 0.38944961f
C367 n366 0 0.38944961f
C368 n367 0 0.38944961f
C369 n368 0 0.38944961f
C370 n369 0 0.38944961f
C371 n370 0 0.38944961f
C372 n371 0 0.38944961f
C373 n372 0 0.38944961f
C374 n373 0 0.38944961f
C375 n374 0 0.38944961f
C376 n375 0 0.38944961f
C377 n376 0 0.38944961f
C378 n377 0 0.38944961f
C379 n378 0 0.38944961f
C380 n379 0 0.38944961f
C381 n380 0 0.38944961f
C382 n381 0 0.38944961f
C383 n382 0 0.38944961f
C384 n383 0 0.38944961f
C385 n384 0 0.38944961f
C386 n385 0 0.38944961f
C387 n386 0 0.38944961f
C388 n387 0 0.38944961f
C389 n388 0 0.38944961f
C390 n389 0 0.38944961f
C391 n390 0 0.38944961f
C392 n391 0 0.38944961f
C393 n392 0 0.38944961f
C394 n393 0 0.38944961f
C395 n394 0 0.38944961f
C396 n395 0 0.38944961f
C397 n396 0 0.38944961f
C398 n397 0 0.38944961f
C399 n398 0 0.38944961f
C400 n399 0 0.38944961f
C401 n400 0 0.38944961f
C402 n401 0 0.38944961f
C403 n402 0 0.38944961f
C404 n403 0 0.38944961f
C405 n404 0 0.38944961f
C406 n405 0 0.38944961f
C407 n406 0 0.38944961f
C408 n407 0 0.38944961f
C409 n408 0 0.38944961f
C410 n409 0 0.38944961f
C411 n410 0 0.38944961f
C412 n411 0 0.38944961f
C413 n412 0 0.38944961f
C414 n413 0 0.38944961f
C415 n414 0 0.38944961f
C416 n415 0 0.38944961f
C417 n416 0 0.38944961f
C418 n417 0 0.38944961f
C419 n418 0 0.38944961f
C420 n419 0 0.38944961f
C421 n420 0 0.38944961f
C422 n421 0 0.38944961f
C423 n422 0 0.38944961f
C424 n423 0 0.38944961f
C425 n424 0 0.38944961f
C426 n425 0 0.38944961f
C427 n426 0 0.38944961f
C428 n427 0 0.38944961f
C429 n428 0 0.38944961f
C430 n429 0 0.38944961f
C431 n430 0 0.38944961f
C432 n431 0 0.38944961f
C433 n432 0 0.38944961f
C434 n433 0 0.38944961f
C435 n434 0 0.38944961f
C436 n435 0 0.38944961f
C437 n436 0 0.38944961f
C438 n437 0 0.38944961f
C439 n438 0 0.38944961f
C440 n439 0 0.38944961f
C441 n440 0 0.38944961f
C442 n441 0 0.38944961f
C443 n442 0 0.38944961f
C444 n443 0 0.38944961f
C445 n444 0 0.38944961f
C446 n445 0 0.38944961f
C447 n446 0 0.38944961f
C448 n447 0 0.38944961f
C449 n448 0 0.38944961f
C450 n449 0 0.38944961f
C451 n450 0 0.38944961f
C452 n451 0 0.38944961f
C453 n452 0 0.38944961f
C454 n453 0 0.38944961f
C455 n454 0 0.38944961f
C456 n455 0 0.38944961f
C457 n456 0 0.38944961f
C458 n457 0 0.38944961f
C459 n458 0 0.38944961f
C460 n459 0 0.38944961f
C461 n460 0 0.38944961f
C462 n461 0 0.38944961f
C463 n462 0 0.38944961f
C464 n463 0 0.38944961f
C465 n464 0 0.38944961f
C466 n465 0 0.38944961f
C467 n466 0 0.38944961f
C468 n467 0 0.38944961f
C469 n468 0 0.38944961f
C470 n469 0 0.38944961f
C471 n470 0 0.38944961f
C472 n471 0 0.38944961f
C473 n472 0 0.38944961f
C474 n473 0 0.38944961f
C475 n474 0 0.38944961f
C476 n475 0 0.38944961f
C477 n476 0 0.38944961f
C478 n477 0 0.38944961f
C479 n478 0 0.38944961f
C480 n479 0 0.38944961f
C481 n480 0 0.38944961f
C482 n481 0 0.38944961f
C483 n482 0 0.38944961f
C484 n483 0 0.38944961f
C485 n484 0 0.38944961f
C486 n485 0 0.38944961f
C487 n486 0 0.38944961f
C488 n487 0 0.38944961f
C489 n488 0 0.38944961f
C490 n489 0 0.38944961f
C491 n490 0 0.38944961f
C492 n491 0 0.38944961f
C493 n492 0 0.38944961f
C494 n493 0 0.38944961f
C495 n494 0 0.38944961f
C496 n495 0 0.38944961f
C497 n496 0 0.38944961f
C498 n497 0 0.38944961f
C499 n498 0 0.38944961f
C500 n499 0 0.38944961f
C501 n500 0 0.38944961f
C502 n501 0 0.38944961f
C503 n502 0 0.38944961f
C504 n503 0 0.38944961f
C505 n504 0 0.38944961f
C506 n505 0 0.38944961f
C507 n506 0 0.38944961f
C508 n507 0 0.38944961f
C509 n508 0 0.38944961f
C510 n509 0 0.38944961f
C511 n510 0 0.38944961f
C512 n511 0 0.38944961f
C513 n512 0 0.38944961f
C514 n513 0 0.38944961f
C515 n514 0 0.38944961f
C516 n515 0 0.38944961f
C517 n516 0 0.38944961f
C518 n517 0 0.38944961f
C519 n518 0 0.38944961f
C520 n519 0 0.38944961f
C521 n520 0 0.38944961f
C522 n521 0 0.38944961f
C523 n522 0 0.38944961f
C524 n523 0 0.38944961f
C525 n524 0 0.38944961f
C526 n525 0 0.38944961f
C527 n526 0 0.38944961f
C528 n527 0 0.38944961f
C529 n528 0 0.38944961f
C530 n529 0 0.38944961f
C531 n530 0 0.38944961f
C532 n531 0 0.38944961f
C533 n532 0 0.38944961f
C534 n533 0 0.38944961f
C535 n534 0 0.38944961f
C536 n535 0 0.38944961f
C537 n536 0 0.38944961f
C538 n537 0 0.38944961f
C539 n538 0 0.38944961f
C540 n539 0 0.38944961f
C541 n540 0 0.38944961f
C542 n541 0 0.38944961f
C543 n542 0 0.38944961f
C544 n543 0 0.38944961f
C545 n544 0 0.38944961f
C546 n545 0 0.38944961f
C547 n546 0 0.38944961f
C548 n547 0 0.38944961f
C549 n548 0 0.38944961f
C550 n549 0 0.38944961f
C551 n550 0 0.38944961f
C552 n551 0 0.38944961f
C553 n552 0 0.38944961f
C554 n553 0 0.38944961f
C555 n554 0 0.38944961f
C556 n555 0 0.38944961f
C557 n556 0 0.38944961f
C558 n557 0 0.38944961f
C559 n558 0 0.38944961f
C560 n559 0 0.38944961f
C561 n560 0 0.38944961f
C562 n561 0 0.38944961f
C563 n562 0 0.38944961f
C564 n563 0 0.38944961f
C565 n564 0 0.38944961f
C566 n565 0 0.38944961f
C567 n566 0 0.38944961f
C568 n567 0 0.38944961f
C569 n568 0 0.38944961f
C570 n569 0 0.38944961f
C571 n570 0 0.38944961f
C572 n571 0 0.38944961f
C573 n572 0 0.38944961f
C574 n573 0 0.38944961f
C575 n574 0 0.38944961f
C576 n575 0 0.38944961f
C577 n576 0 0.38944961f
C578 n577 0 0.38944961f
C579 n578 0 0.38944961f
C580 n579 0 0.38944961f
C581 n580 0 0.38944961f
C582 n581 0 0.38944961f
C583 n582 0 0.38944961f
C584 n583 0 0.38944961f
C585 n584 0 0.38944961f
C586 n585 0 0.38944961f
C587 n586 0 0.38944961f
C588 n587 0 0.38944961f
C589 n588 0 0.38944961f
C590 n589 0 0.38944961f
C591 n590 0 0.38944961f
C592 n591 0 0.38944961f
C593 n592 0 0.38944961f
C594 n593 0 0.38944961f
C595 n594 0 0.38944961f
C596 n595 0 0.38944961f
C597 n596 0 0.38944961f
C598 n597 0 0.38944961f
C599 n598 0 0.38944961f
C600 n599 0 0.38944961f
C601 s1_A 0 0.194724805f
.ends ladder
