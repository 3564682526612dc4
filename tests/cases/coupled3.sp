* coupled3: coupled RLC test net, 3 parallel met5 lines, written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* 3 lines of 1500 um on neighbouring met5 tracks (PITCH 3.4 um, spacing PITCH - WIDTH = 1.8 um),
* 100 sections each: R then L in series, C to ground and to the facing node of each neighbour in pi halves.
* The whole bus is one subckt (one SPEF *D_NET): Wovel reduces it as one multiport.
* Pins: near ends first (drv_Y drv2_Y drv3_Y; drv_Y drives line 1, each other driver holds its line
* at rest), then the far ends (s1_A s2_A s3_A).
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef, RCX rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
* met5: RPERSQ 0.0358 ohm/sq, CPERSQDIST 6.32063e-6 pF/um2, EDGECAPACITANCE 3.8851e-5 pF/um, WIDTH 1.6 um -> 0.022375 ohm/um, 0.087815008 fF/um
* coupling to one neighbour: RCX table 'Metal 6 OVER 0' coupling column at 1.8 um, linear in spacing: 0.0775131625 fF/um
* inductance (THICKNESS 1.2 um from the tech LEF): partial self of one line 2.24315 nH (Ruehli 1972 bar formula),
* spread evenly over the sections: 22.43149605 pH each; mutual of parallel filaments (Grover 1946):
* lines 1 apart (3.4 um): M 1.73546 nH, k 0.7736698665
* lines 2 apart (6.8 um): M 1.52819 nH, k 0.6812706303
* the 3x3 inductance matrix is positive definite (smallest Cholesky pivot 0.3844 of L).
* SPEF has no mutual inductance: the SPEF copy carries the section inductors (*INDUC) without the K couplings.
* pin access vias left out
* 603 nodes, R per line 33.5625 ohm, ground C 395.167536 fF, coupling C 232.5394876 fF,
* Elmore delay of line 1 with the coupling grounded (ps, ideal step at drv_Y; L does not enter it): s1_A 4.162
.subckt coupled3 drv_Y drv2_Y drv3_Y s1_A s2_A s3_A
* line 1: met5 1500 um, 100 R-L sections of 15 um
R1 drv_Y n1 0.335625 $ driver end
R2 n2 n3 0.335625
R3 n4 n5 0.335625
R4 n6 n7 0.335625
R5 n8 n9 0.335625
R6 n10 n11 0.335625
R7 n12 n13 0.335625
R8 n14 n15 0.335625
R9 n16 n17 0.335625
R10 n18 n19 0.335625
R11 n20 n21 0.335625
R12 n22 n23 0.335625
R13 n24 n25 0.335625
R14 n26 n27 0.335625
R15 n28 n29 0.335625
R16 n30 n31 0.335625
R17 n32 n33 0.335625
R18 n34 n35 0.335625
R19 n36 n37 0.335625
R20 n38 n39 0.335625
R21 n40 n41 0.335625
R22 n42 n43 0.335625
R23 n44 n45 0.335625
R24 n46 n47 0.335625
R25 n48 n49 0.000335625k
R26 n50 n51 0.335625
R27 n52 n53 0.335625
R28 n54 n55 0.335625
R29 n56 n57 0.335625
R30 n58 n59 0.335625
R31 n60 n61 0.335625
R32 n62 n63 0.335625
R33 n64 n65 0.335625
R34 n66 n67 0.335625
R35 n68 n69 0.335625
R36 n70 n71 0.335625
R37 n72 n73 0.335625
R38 n74 n75 0.335625
R39 n76 n77 0.335625
R40 n78 n79
+ 0.335625
R41 n80 n81 0.335625
R42 n82 n83 0.335625
R43 n84 n85 0.335625
R44 n86 n87 0.335625
R45 n88 n89 0.335625
R46 n90 n91 0.335625
R47 n92 n93 0.335625
R48 n94 n95 0.335625
R49 n96 n97 0.335625
R50 n98 n99 0.000335625k
R51 n100 n101 0.335625
R52 n102 n103 0.335625
R53 n104 n105 0.335625
R54 n106 n107 0.335625
R55 n108 n109 0.335625
R56 n110 n111 0.335625
R57 n112 n113 0.335625
R58 n114 n115 0.335625
R59 n116 n117 0.335625
R60 n118 n119 0.335625
R61 n120 n121 0.335625
R62 n122 n123 0.335625
R63 n124 n125 0.335625
R64 n126 n127 0.335625
R65 n128 n129 0.335625
R66 n130 n131 0.335625
R67 n132 n133 0.335625
R68 n134 n135 0.335625
R69 n136 n137 0.335625
R70 n138 n139 0.335625
R71 n140 n141 0.335625
R72 n142 n143 0.335625
R73 n144 n145 0.335625
R74 n146 n147 0.335625
R75 n148 n149 0.000335625k
R76 n150 n151 0.335625
R77 n152 n153 0.335625
R78 n154 n155 0.335625
R79 n156 n157 0.335625
R80 n158 n159
+ 0.335625
R81 n160 n161 0.335625
R82 n162 n163 0.335625
R83 n164 n165 0.335625
R84 n166 n167 0.335625
R85 n168 n169 0.335625
R86 n170 n171 0.335625
R87 n172 n173 0.335625
R88 n174 n175 0.335625
R89 n176 n177 0.335625
R90 n178 n179 0.335625
R91 n180 n181 0.335625
R92 n182 n183 0.335625
R93 n184 n185 0.335625
R94 n186 n187 0.335625
R95 n188 n189 0.335625
R96 n190 n191 0.335625
R97 n192 n193 0.335625
R98 n194 n195 0.335625
R99 n196 n197 0.335625
R100 n198 n199 0.000335625k
* line 2: met5 1500 um, 100 R-L sections of 15 um
R101 drv2_Y n200 0.335625
R102 n201 n202 0.335625
R103 n203 n204 0.335625
R104 n205 n206 0.335625
R105 n207 n208 0.335625
R106 n209 n210 0.335625
R107 n211 n212 0.335625
R108 n213 n214 0.335625
R109 n215 n216 0.335625
R110 n217 n218 0.335625
R111 n219 n220 0.335625
R112 n221 n222 0.335625
R113 n223 n224 0.335625
R114 n225 n226 0.335625
R115 n227 n228 0.335625
R116 n229 n230 0.335625
R117 n231 n232 0.335625
R118 n233 n234 0.335625
R119 n235 n236 0.335625
R120 n237 n238
+ 0.335625
R121 n239 n240 0.335625
R122 n241 n242 0.335625
R123 n243 n244 0.335625
R124 n245 n246 0.335625
R125 n247 n248 0.000335625k
R126 n249 n250 0.335625
R127 n251 n252 0.335625
R128 n253 n254 0.335625
R129 n255 n256 0.335625
R130 n257 n258 0.335625
R131 n259 n260 0.335625
R132 n261 n262 0.335625
R133 n263 n264 0.335625
R134 n265 n266 0.335625
R135 n267 n268 0.335625
R136 n269 n270 0.335625
R137 n271 n272 0.335625
R138 n273 n274 0.335625
R139 n275 n276 0.335625
R140 n277 n278 0.335625
R141 n279 n280 0.335625
R142 n281 n282 0.335625
R143 n283 n284 0.335625
R144 n285 n286 0.335625
R145 n287 n288 0.335625
R146 n289 n290 0.335625
R147 n291 n292 0.335625
R148 n293 n294 0.335625
R149 n295 n296 0.335625
R150 n297 n298 0.000335625k
R151 n299 n300 0.335625
R152 n301 n302 0.335625
R153 n303 n304 0.335625
R154 n305 n306 0.335625
R155 n307 n308 0.335625
R156 n309 n310 0.335625
R157 n311 n312 0.335625
R158 n313 n314 0.335625
R159 n315 n316 0.335625
R160 n317 n318
+ 0.335625
R161 n319 n320 0.335625
R162 n321 n322 0.335625
R163 n323 n324 0.335625
R164 n325 n326 0.335625
R165 n327 n328 0.335625
R166 n329 n330 0.335625
R167 n331 n332 0.335625
R168 n333 n334 0.335625
R169 n335 n336 0.335625
R170 n337 n338 0.335625
R171 n339 n340 0.335625
R172 n341 n342 0.335625
R173 n343 n344 0.335625
R174 n345 n346 0.335625
R175 n347 n348 0.000335625k
R176 n349 n350 0.335625
R177 n351 n352 0.335625
R178 n353 n354 0.335625
R179 n355 n356 0.335625
R180 n357 n358 0.335625
R181 n359 n360 0.335625
R182 n361 n362 0.335625
R183 n363 n364 0.335625
R184 n365 n366 0.335625
R185 n367 n368 0.335625
R186 n369 n370 0.335625
R187 n371 n372 0.335625
R188 n373 n374 0.335625
R189 n375 n376 0.335625
R190 n377 n378 0.335625
R191 n379 n380 0.335625
R192 n381 n382 0.335625
R193 n383 n384 0.335625
R194 n385 n386 0.335625
R195 n387 n388 0.335625
R196 n389 n390 0.335625
R197 n391 n392 0.335625
R198 n393 n394 0.335625
R199 n395 n396 0.335625
R200 n397 n398
+ 0.000335625k
* line 3: met5 1500 um, 100 R-L sections of 15 um
R201 drv3_Y n399 0.335625
R202 n400 n401 0.335625
R203 n402 n403 0.335625
R204 n404 n405 0.335625
R205 n406 n407 0.335625
R206 n408 n409 0.335625
R207 n410 n411 0.335625
R208 n412 n413 0.335625
R209 n414 n415 0.335625
R210 n416 n417 0.335625
R211 n418 n419 0.335625
R212 n420 n421 0.335625
R213 n422 n423 0.335625
R214 n424 n425 0.335625
R215 n426 n427 0.335625
R216 n428 n429 0.335625
R217 n430 n431 0.335625
R218 n432 n433 0.335625
R219 n434 n435 0.335625
R220 n436 n437 0.335625
R221 n438 n439 0.335625
R222 n440 n441 0.335625
R223 n442 n443 0.335625
R224 n444 n445 0.335625
R225 n446 n447 0.000335625k
R226 n448 n449 0.335625
R227 n450 n451 0.335625
R228 n452 n453 0.335625
R229 n454 n455 0.335625
R230 n456 n457 0.335625
R231 n458 n459 0.335625
R232 n460 n461 0.335625
R233 n462 n463 0.335625
R234 n464 n465 0.335625
R235 n466 n467 0.335625
R236 n468 n469 0.335625
R237 n470 n471 0.335625
R238 n472 n473 0.335625
R239 n474 n475 0.335625
R240 n476 n477
+ 0.335625
R241 n478 n479 0.335625
R242 n480 n481 0.335625
R243 n482 n483 0.335625
R244 n484 n485 0.335625
R245 n486 n487 0.335625
R246 n488 n489 0.335625
R247 n490 n491 0.335625
R248 n492 n493 0.335625
R249 n494 n495 0.335625
R250 n496 n497 0.000335625k
R251 n498 n499 0.335625
R252 n500 n501 0.335625
R253 n502 n503 0.335625
R254 n504 n505 0.335625
R255 n506 n507 0.335625
R256 n508 n509 0.335625
R257 n510 n511 0.335625
R258 n512 n513 0.335625
R259 n514 n515 0.335625
R260 n516 n517 0.335625
R261 n518 n519 0.335625
R262 n520 n521 0.335625
R263 n522 n523 0.335625
R264 n524 n525 0.335625
R265 n526 n527 0.335625
R266 n528 n529 0.335625
R267 n530 n531 0.335625
R268 n532 n533 0.335625
R269 n534 n535 0.335625
R270 n536 n537 0.335625
R271 n538 n539 0.335625
R272 n540 n541 0.335625
R273 n542 n543 0.335625
R274 n544 n545 0.335625
R275 n546 n547 0.000335625k
R276 n548 n549 0.335625
R277 n550 n551 0.335625
R278 n552 n553 0.335625
R279 n554 n555 0.335625
R280 n556 n557
+ 0.335625
R281 n558 n559 0.335625
R282 n560 n561 0.335625
R283 n562 n563 0.335625
R284 n564 n565 0.335625
R285 n566 n567 0.335625
R286 n568 n569 0.335625
R287 n570 n571 0.335625
R288 n572 n573 0.335625
R289 n574 n575 0.335625
R290 n576 n577 0.335625
R291 n578 n579 0.335625
R292 n580 n581 0.335625
R293 n582 n583 0.335625
R294 n584 n585 0.335625
R295 n586 n587 0.335625
R296 n588 n589 0.335625
R297 n590 n591 0.335625
R298 n592 n593 0.335625
R299 n594 n595 0.335625
R300 n596 n597 0.000335625k
* line 1: met5 1500 um, 100 R-L sections of 15 um: inductor of each section
L1 n1 n2 22.43149605p
L2 n3 n4 22.43149605p
L3 n5 n6 22.43149605p
L4 n7 n8 22.43149605p
L5 n9 n10 22.43149605p
L6 n11 n12 22.43149605p
L7 n13 n14 22.43149605p
L8 n15 n16 22.43149605p
L9 n17 n18 22.43149605p
L10 n19 n20 22.43149605p
L11 n21 n22 22.43149605p
L12 n23 n24 22.43149605p
L13 n25 n26 22.43149605p
L14 n27 n28 22.43149605p
L15 n29 n30 22.43149605p
L16 n31 n32 22.43149605p
L17 n33 n34 22.43149605p
L18 n35 n36 22.43149605p
L19 n37 n38 22.43149605p
L20 n39 n40 22.43149605p
L21 n41 n42 22.43149605p
L22 n43 n44 22.43149605p
L23 n45 n46 22.43149605p
L24 n47 n48 22.43149605p
L25 n49 n50 22.43149605p
L26 n51 n52 22.43149605p
L27 n53 n54 22.43149605p
L28 n55 n56 22.43149605p
L29 n57 n58 22.43149605p
L30 n59 n60 22.43149605p
L31 n61 n62 22.43149605p
L32 n63 n64 22.43149605p
L33 n65 n66 22.43149605p
L34 n67 n68 22.43149605p
L35 n69 n70 22.43149605p
L36 n71 n72 22.43149605p
L37 n73 n74 22.43149605p
L38 n75 n76 22.43149605p
L39 n77 n78 22.43149605p
L40 n79 n80 22.43149605p
L41 n81 n82 22.43149605p
L42 n83 n84 22.43149605p
L43 n85 n86 22.43149605p
L44 n87 n88 22.43149605p
L45 n89 n90 22.43149605p
L46 n91 n92 22.43149605p
L47 n93 n94 22.43149605p
L48 n95 n96 22.43149605p
L49 n97 n98 22.43149605p
L50 n99 n100 22.43149605p
L51 n101 n102 22.43149605p
L52 n103 n104 22.43149605p
L53 n105 n106 22.43149605p
L54 n107 n108 22.43149605p
L55 n109 n110 22.43149605p
L56 n111 n112 22.43149605p
L57 n113 n114 22.43149605p
L58 n115 n116 22.43149605p
L59 n117 n118 22.43149605p
L60 n119 n120 22.43149605p
L61 n121 n122 22.43149605p
L62 n123 n124 22.43149605p
L63 n125 n126 22.43149605p
L64 n127 n128 22.43149605p
L65 n129 n130 22.43149605p
L66 n131 n132 22.43149605p
L67 n133 n134 22.43149605p
L68 n135 n136 22.43149605p
L69 n137 n138 22.43149605p
L70 n139 n140 22.43149605p
L71 n141 n142 22.43149605p
L72 n143 n144 22.43149605p
L73 n145 n146 22.43149605p
L74 n147 n148 22.43149605p
L75 n149 n150 22.43149605p
L76 n151 n152 22.43149605p
L77 n153 n154 22.43149605p
L78 n155 n156 22.43149605p
L79 n157 n158 22.43149605p
L80 n159 n160 22.43149605p
L81 n161 n162 22.43149605p
L82 n163 n164 22.43149605p
L83 n165 n166 22.43149605p
L84 n167 n168 22.43149605p
L85 n169 n170 22.43149605p
L86 n171 n172 22.43149605p
L87 n173 n174 22.43149605p
L88 n175 n176 22.43149605p
L89 n177 n178 22.43149605p
L90 n179 n180 22.43149605p
L91 n181 n182 22.43149605p
L92 n183 n184 22.43149605p
L93 n185 n186 22.43149605p
L94 n187 n188 22.43149605p
L95 n189 n190 22.43149605p
L96 n191 n192 22.43149605p
L97 n193 n194 22.43149605p
L98 n195 n196 22.43149605p
L99 n197 n198 22.43149605p
L100 n199 s1_A 22.43149605p
* line 2: met5 1500 um, 100 R-L sections of 15 um: inductor of each section
L101 n200 n201 22.43149605p
L102 n202 n203 22.43149605p
L103 n204 n205 22.43149605p
L104 n206 n207 22.43149605p
L105 n208 n209 22.43149605p
L106 n210 n211 22.43149605p
L107 n212 n213 22.43149605p
L108 n214 n215 22.43149605p
L109 n216 n217 22.43149605p
L110 n218 n219 22.43149605p
L111 n220 n221 22.43149605p
L112 n222 n223 22.43149605p
L113 n224 n225 22.43149605p
L114 n226 n227 22.43149605p
L115 n228 n229 22.43149605p
L116 n230 n231 22.43149605p
L117 n232 n233 22.43149605p
L118 n234 n235 22.43149605p
L119 n236 n237 22.43149605p
L120 n238 n239 22.43149605p
L121 n240 n241 22.43149605p
L122 n242 n243 22.43149605p
L123 n244 n245 22.43149605p
L124 n246 n247 22.43149605p
L125 n248 n249 22.43149605p
L126 n250 n251 22.43149605p
L127 n252 n253 22.43149605p
L128 n254 n255 22.43149605p
L129 n256 n257 22.43149605p
L130 n258 n259 22.43149605p
L131 n260 n261 22.43149605p
L132 n262 n263 22.43149605p
L133 n264 n265 22.43149605p
L134 n266 n267 22.43149605p
L135 n268 n269 22.43149605p
L136 n270 n271 22.43149605p
L137 n272 n273 22.43149605p
L138 n274 n275 22.43149605p
L139 n276 n277 22.43149605p
L140 n278 n279 22.43149605p
L141 n280 n281 22.43149605p
L142 n282 n283 22.43149605p
L143 n284 n285 22.43149605p
L144 n286 n287 22.43149605p
L145 n288 n289 22.43149605p
L146 n290 n291 22.43149605p
L147 n292 n293 22.43149605p
L148 n294 n295 22.43149605p
L149 n296 n297 22.43149605p
L150 n298 n299 22.43149605p
L151 n300 n301 22.43149605p
L152 n302 n303 22.43149605p
L153 n304 n305 22.43149605p
L154 n306 n307 22.43149605p
L155 n308 n309 22.43149605p
L156 n310 n311 22.43149605p
L157 n312 n313 22.43149605p
L158 n314 n315 22.43149605p
L159 n316 n317 22.43149605p
L160 n318 n319 22.43149605p
L161 n320 n321 22.43149605p
L162 n322 n323 22.43149605p
L163 n324 n325 22.43149605p
L164 n326 n327 22.43149605p
L165 n328 n329 22.43149605p
L166 n330 n331 22.43149605p
L167 n332 n333 22.43149605p
L168 n334 n335 22.43149605p
L169 n336 n337 22.43149605p
L170 n338 n339 22.43149605p
L171 n340 n341 22.43149605p
L172 n342 n343 22.43149605p
L173 n344 n345 22.43149605p
L174 n346 n347 22.43149605p
L175 n348 n349 22.43149605p
L176 n350 n351 22.43149605p
L177 n352 n353 22.43149605p
L178 n354 n355 22.43149605p
L179 n356 n357 22.43149605p
L180 n358 n359 22.43149605p
L181 n360 n361 22.43149605p
L182 n362 n363 22.43149605p
L183 n364 n365 22.43149605p
L184 n366 n367 22.43149605p
L185 n368 n369 22.43149605p
L186 n370 n371 22.43149605p
L187 n372 n373 22.43149605p
L188 n374 n375 22.43149605p
L189 n376 n377 22.43149605p
L190 n378 n379 22.43149605p
L191 n380 n381 22.43149605p
L192 n382 n383 22.43149605p
L193 n384 n385 22.43149605p
L194 n386 n387 22.43149605p
L195 n388 n389 22.43149605p
L196 n390 n391 22.43149605p
L197 n392 n393 22.43149605p
L198 n394 n395 22.43149605p
L199 n396 n397 22.43149605p
L200 n398 s2_A 22.43149605p
* line 3: met5 1500 um, 100 R-L sections of 15 um: inductor of each section
L201 n399 n400 22.43149605p
L202 n401 n402 22.43149605p
L203 n403 n404 22.43149605p
L204 n405 n406 22.43149605p
L205 n407 n408 22.43149605p
L206 n409 n410 22.43149605p
L207 n411 n412 22.43149605p
L208 n413 n414 22.43149605p
L209 n415 n416 22.43149605p
L210 n417 n418 22.43149605p
L211 n419 n420 22.43149605p
L212 n421 n422 22.43149605p
L213 n423 n424 22.43149605p
L214 n425 n426 22.43149605p
L215 n427 n428 22.43149605p
L216 n429 n430 22.43149605p
L217 n431 n432 22.43149605p
L218 n433 n434 22.43149605p
L219 n435 n436 22.43149605p
L220 n437 n438 22.43149605p
L221 n439 n440 22.43149605p
L222 n441 n442 22.43149605p
L223 n443 n444 22.43149605p
L224 n445 n446 22.43149605p
L225 n447 n448 22.43149605p
L226 n449 n450 22.43149605p
L227 n451 n452 22.43149605p
L228 n453 n454 22.43149605p
L229 n455 n456 22.43149605p
L230 n457 n458 22.43149605p
L231 n459 n460 22.43149605p
L232 n461 n462 22.43149605p
L233 n463 n464 22.43149605p
L234 n465 n466 22.43149605p
L235 n467 n468 22.43149605p
L236 n469 n470 22.43149605p
L237 n471 n472 22.43149605p
L238 n473 n474 22.43149605p
L239 n475 n476 22.43149605p
L240 n477 n478 22.43149605p
L241 n479 n480 22.43149605p
L242 n481 n482 22.43149605p
L243 n483 n484 22.43149605p
L244 n485 n486 22.43149605p
L245 n487 n488 22.43149605p
L246 n489 n490 22.43149605p
L247 n491 n492 22.43149605p
L248 n493 n494 22.43149605p
L249 n495 n496 22.43149605p
L250 n497 n498 22.43149605p
L251 n499 n500 22.43149605p
L252 n501 n502 22.43149605p
L253 n503 n504 22.43149605p
L254 n505 n506 22.43149605p
L255 n507 n508 22.43149605p
L256 n509 n510 22.43149605p
L257 n511 n512 22.43149605p
L258 n513 n514 22.43149605p
L259 n515 n516 22.43149605p
L260 n517 n518 22.43149605p
L261 n519 n520 22.43149605p
L262 n521 n522 22.43149605p
L263 n523 n524 22.43149605p
L264 n525 n526 22.43149605p
L265 n527 n528 22.43149605p
L266 n529 n530 22.43149605p
L267 n531 n532 22.43149605p
L268 n533 n534 22.43149605p
L269 n535 n536 22.43149605p
L270 n537 n538 22.43149605p
L271 n539 n540 22.43149605p
L272 n541 n542 22.43149605p
L273 n543 n544 22.43149605p
L274 n545 n546 22.43149605p
L275 n547 n548 22.43149605p
L276 n549 n550 22.43149605p
L277 n551 n552 22.43149605p
L278 n553 n554 22.43149605p
L279 n555 n556 22.43149605p
L280 n557 n558 22.43149605p
L281 n559 n560 22.43149605p
L282 n561 n562 22.43149605p
L283 n563 n564 22.43149605p
L284 n565 n566 22.43149605p
L285 n567 n568 22.43149605p
L286 n569 n570 22.43149605p
L287 n571 n572 22.43149605p
L288 n573 n574 22.43149605p
L289 n575 n576 22.43149605p
L290 n577 n578 22.43149605p
L291 n579 n580 22.43149605p
L292 n581 n582 22.43149605p
L293 n583 n584 22.43149605p
L294 n585 n586 22.43149605p
L295 n587 n588 22.43149605p
L296 n589 n590 22.43149605p
L297 n591 n592 22.43149605p
L298 n593 n594 22.43149605p
L299 n595 n596 22.43149605p
L300 n597 s3_A 22.43149605p
* mutual inductance of facing sections: k = M/sqrt(L1 L2)
K1 L1 L101 0.7736698665
K2 L1 L201 0.6812706303
K3 L101 L201 0.7736698665
K4 L2 L102 0.7736698665
K5 L2 L202 0.6812706303
K6 L102 L202 0.7736698665
K7 L3 L103 0.7736698665
K8 L3 L203 0.6812706303
K9 L103 L203 0.7736698665
K10 L4 L104 0.7736698665
K11 L4 L204 0.6812706303
K12 L104 L204 0.7736698665
K13 L5 L105 0.7736698665
K14 L5 L205 0.6812706303
K15 L105 L205 0.7736698665
K16 L6 L106 0.7736698665
K17 L6 L206 0.6812706303
K18 L106 L206 0.7736698665
K19 L7 L107 0.7736698665
K20 L7 L207 0.6812706303
K21 L107 L207 0.7736698665
K22 L8 L108 0.7736698665
K23 L8 L208 0.6812706303
K24 L108 L208 0.7736698665
K25 L9 L109 0.7736698665
K26 L9 L209 0.6812706303
K27 L109 L209 0.7736698665
K28 L10 L110 0.7736698665
K29 L10 L210 0.6812706303
K30 L110 L210 0.7736698665
K31 L11 L111 0.7736698665
K32 L11 L211 0.6812706303
K33 L111 L211 0.7736698665
K34 L12 L112 0.7736698665
K35 L12 L212 0.6812706303
K36 L112 L212 0.7736698665
K37 L13 L113 0.7736698665
K38 L13 L213 0.6812706303
K39 L113 L213 0.7736698665
K40 L14 L114 0.7736698665
K41 L14 L214 0.6812706303
K42 L114 L214 0.7736698665
K43 L15 L115 0.7736698665
K44 L15 L215 0.6812706303
K45 L115 L215 0.7736698665
K46 L16 L116 0.7736698665
K47 L16 L216 0.6812706303
K48 L116 L216 0.7736698665
K49 L17 L117 0.7736698665
K50 L17 L217 0.6812706303
K51 L117 L217 0.7736698665
K52 L18 L118 0.7736698665
K53 L18 L218 0.6812706303
K54 L118 L218 0.7736698665
K55 L19 L119 0.7736698665
K56 L19 L219 0.6812706303
K57 L119 L219 0.7736698665
K58 L20 L120 0.7736698665
K59 L20 L220 0.6812706303
K60 L120 L220 0.7736698665
K61 L21 L121 0.7736698665
K62 L21 L221 0.6812706303
K63 L121 L221 0.7736698665
K64 L22 L122 0.7736698665
K65 L22 L222 0.6812706303
K66 L122 L222 0.7736698665
K67 L23 L123 0.7736698665
K68 L23 L223 0.6812706303
K69 L123 L223 0.7736698665
K70 L24 L124 0.7736698665
K71 L24 L224 0.6812706303
K72 L124 L224 0.7736698665
K73 L25 L125 0.7736698665
K74 L25 L225 0.6812706303
K75 L125 L225 0.7736698665
K76 L26 L126 0.7736698665
K77 L26 L226 0.6812706303
K78 L126 L226 0.7736698665
K79 L27 L127 0.7736698665
K80 L27 L227 0.6812706303
K81 L127 L227 0.7736698665
K82 L28 L128 0.7736698665
K83 L28 L228 0.6812706303
K84 L128 L228 0.7736698665
K85 L29 L129 0.7736698665
K86 L29 L229 0.6812706303
K87 L129 L229 0.7736698665
K88 L30 L130 0.7736698665
K89 L30 L230 0.6812706303
K90 L130 L230 0.7736698665
K91 L31 L131 0.7736698665
K92 L31 L231 0.6812706303
K93 L131 L231 0.7736698665
K94 L32 L132 0.7736698665
K95 L32 L232 0.6812706303
K96 L132 L232 0.7736698665
K97 L33 L133 0.7736698665
K98 L33 L233 0.6812706303
K99 L133 L233 0.7736698665
K100 L34 L134 0.7736698665
K101 L34 L234 0.6812706303
K102 L134 L234 0.7736698665
K103 L35 L135 0.7736698665
K104 L35 L235 0.6812706303
K105 L135 L235 0.7736698665
K106 L36 L136 0.7736698665
K107 L36 L236 0.6812706303
K108 L136 L236 0.7736698665
K109 L37 L137 0.7736698665
K110 L37 L237 0.6812706303
K111 L137 L237 0.7736698665
K112 L38 L138 0.7736698665
K113 L38 L238 0.6812706303
K114 L138 L238 0.7736698665
K115 L39 L139 0.7736698665
K116 L39 L239 0.6812706303
K117 L139 L239 0.7736698665
K118 L40 L140 0.7736698665
K119 L40 L240 0.6812706303
K120 L140 L240 0.7736698665
K121 L41 L141 0.7736698665
K122 L41 L241 0.6812706303
K123 L141 L241 0.7736698665
K124 L42 L142 0.7736698665
K125 L42 L242 0.6812706303
K126 L142 L242 0.7736698665
K127 L43 L143 0.7736698665
K128 L43 L243 0.6812706303
K129 L143 L243 0.7736698665
K130 L44 L144 0.7736698665
K131 L44 L244 0.6812706303
K132 L144 L244 0.7736698665
K133 L45 L145 0.7736698665
K134 L45 L245 0.6812706303
K135 L145 L245 0.7736698665
K136 L46 L146 0.7736698665
K137 L46 L246 0.6812706303
K138 L146 L246 0.7736698665
K139 L47 L147 0.7736698665
K140 L47 L247 0.6812706303
K141 L147 L247 0.7736698665
K142 L48 L148 0.7736698665
K143 L48 L248 0.6812706303
K144 L148 L248 0.7736698665
K145 L49 L149 0.7736698665
K146 L49 L249 0.6812706303
K147 L149 L249 0.7736698665
K148 L50 L150 0.7736698665
K149 L50 L250 0.6812706303
K150 L150 L250 0.7736698665
K151 L51 L151 0.7736698665
K152 L51 L251 0.6812706303
K153 L151 L251 0.7736698665
K154 L52 L152 0.7736698665
K155 L52 L252 0.6812706303
K156 L152 L252 0.7736698665
K157 L53 L153 0.7736698665
K158 L53 L253 0.6812706303
K159 L153 L253 0.7736698665
K160 L54 L154 0.7736698665
K161 L54 L254 0.6812706303
K162 L154 L254 0.7736698665
K163 L55 L155 0.7736698665
K164 L55 L255 0.6812706303
K165 L155 L255 0.7736698665
K166 L56 L156 0.7736698665
K167 L56 L256 0.6812706303
K168 L156 L256 0.7736698665
K169 L57 L157 0.7736698665
K170 L57 L257 0.6812706303
K171 L157 L257 0.7736698665
K172 L58 L158 0.7736698665
K173 L58 L258 0.6812706303
K174 L158 L258 0.7736698665
K175 L59 L159 0.7736698665
K176 L59 L259 0.6812706303
K177 L159 L259 0.7736698665
K178 L60 L160 0.7736698665
K179 L60 L260 0.6812706303
K180 L160 L260 0.7736698665
K181 L61 L161 0.7736698665
K182 L61 L261 0.6812706303
K183 L161 L261 0.7736698665
K184 L62 L162 0.7736698665
K185 L62 L262 0.6812706303
K186 L162 L262 0.7736698665
K187 L63 L163 0.7736698665
K188 L63 L263 0.6812706303
K189 L163 L263 0.7736698665
K190 L64 L164 0.7736698665
K191 L64 L264 0.6812706303
K192 L164 L264 0.7736698665
K193 L65 L165 0.7736698665
K194 L65 L265 0.6812706303
K195 L165 L265 0.7736698665
K196 L66 L166 0.7736698665
K197 L66 L266 0.6812706303
K198 L166 L266 0.7736698665
K199 L67 L167 0.7736698665
K200 L67 L267 0.6812706303
K201 L167 L267 0.7736698665
K202 L68 L168 0.7736698665
K203 L68 L268 0.6812706303
K204 L168 L268 0.7736698665
K205 L69 L169 0.7736698665
K206 L69 L269 0.6812706303
K207 L169 L269 0.7736698665
K208 L70 L170 0.7736698665
K209 L70 L270 0.6812706303
K210 L170 L270 0.7736698665
K211 L71 L171 0.7736698665
K212 L71 L271 0.6812706303
K213 L171 L271 0.7736698665
K214 L72 L172 0.7736698665
K215 L72 L272 0.6812706303
K216 L172 L272 0.7736698665
K217 L73 L173 0.7736698665
K218 L73 L273 0.6812706303
K219 L173 L273 0.7736698665
K220 L74 L174 0.7736698665
K221 L74 L274 0.6812706303
K222 L174 L274 0.7736698665
K223 L75 L175 0.7736698665
K224 L75 L275 0.6812706303
K225 L175 L275 0.7736698665
K226 L76 L176 0.7736698665
K227 L76 L276 0.6812706303
K228 L176 L276 0.7736698665
K229 L77 L177 0.7736698665
K230 L77 L277 0.6812706303
K231 L177 L277 0.7736698665
K232 L78 L178 0.7736698665
K233 L78 L278 0.6812706303
K234 L178 L278 0.7736698665
K235 L79 L179 0.7736698665
K236 L79 L279 0.6812706303
K237 L179 L279 0.7736698665
K238 L80 L180 0.7736698665
K239 L80 L280 0.6812706303
K240 L180 L280 0.7736698665
K241 L81 L181 0.7736698665
K242 L81 L281 0.6812706303
K243 L181 L281 0.7736698665
K244 L82 L182 0.7736698665
K245 L82 L282 0.6812706303
K246 L182 L282 0.7736698665
K247 L83 L183 0.7736698665
K248 L83 L283 0.6812706303
K249 L183 L283 0.7736698665
K250 L84 L184 0.7736698665
K251 L84 L284 0.6812706303
K252 L184 L284 0.7736698665
K253 L85 L185 0.7736698665
K254 L85 L285 0.6812706303
K255 L185 L285 0.7736698665
K256 L86 L186 0.7736698665
K257 L86 L286 0.6812706303
K258 L186 L286 0.7736698665
K259 L87 L187 0.7736698665
K260 L87 L287 0.6812706303
K261 L187 L287 0.7736698665
K262 L88 L188 0.7736698665
K263 L88 L288 0.6812706303
K264 L188 L288 0.7736698665
K265 L89 L189 0.7736698665
K266 L89 L289 0.6812706303
K267 L189 L289 0.7736698665
K268 L90 L190 0.7736698665
K269 L90 L290 0.6812706303
K270 L190 L290 0.7736698665
K271 L91 L191 0.7736698665
K272 L91 L291 0.6812706303
K273 L191 L291 0.7736698665
K274 L92 L192 0.7736698665
K275 L92 L292 0.6812706303
K276 L192 L292 0.7736698665
K277 L93 L193 0.7736698665
K278 L93 L293 0.6812706303
K279 L193 L293 0.7736698665
K280 L94 L194 0.7736698665
K281 L94 L294 0.6812706303
K282 L194 L294 0.7736698665
K283 L95 L195 0.7736698665
K284 L95 L295 0.6812706303
K285 L195 L295 0.7736698665
K286 L96 L196 0.7736698665
K287 L96 L296 0.6812706303
K288 L196 L296 0.7736698665
K289 L97 L197 0.7736698665
K290 L97 L297 0.6812706303
K291 L197 L297 0.7736698665
K292 L98 L198 0.7736698665
K293 L98 L298 0.6812706303
K294 L198 L298 0.7736698665
K295 L99 L199 0.7736698665
K296 L99 L299 0.6812706303
K297 L199 L299 0.7736698665
K298 L100 L200 0.7736698665
K299 L100 L300 0.6812706303
K300 L200 L300 0.7736698665
* node capacitance to ground: the pi halves of the adjacent cells
C1 drv_Y 0 0.65861256f
C2 n2
+ 0 1.31722512f
C3 n4 0 1.31722512f
C4 n6 0 1.31722512f
C5 n8 0 1.31722512f
C6 n10 0 1.31722512f
C7 n12 0 1.31722512f
C8 n14 0 1.31722512f
C9 n16 0 1.31722512f
C10 n18 0 1.31722512f
C11 n20 0 1.31722512f
C12 n22 0 1.31722512f
C13 n24 0 1.31722512f
C14 n26 0 1.31722512f
C15 n28 0 1.31722512f
C16 n30 0 1.31722512f
C17 n32 0 1.31722512f
C18 n34 0 1.31722512f
C19 n36 0 1.31722512f
C20 n38 0 1.31722512f
C21 n40 0 1.31722512f
C22 n42 0 1.31722512f
C23 n44 0 1.31722512f
C24 n46 0 1.31722512f
C25 n48 0 1.31722512f
C26 n50 0 1.31722512f
C27 n52 0 1.31722512f
C28 n54 0 1.31722512f
C29 n56 0 1.31722512f
C30 n58 0 1.31722512f
C31 n60 0 1.31722512f
C32 n62 0 1.31722512f
C33 n64 0 1.31722512f
C34 n66 0 1.31722512f
C35 n68 0 1.31722512f
C36 n70 0 1.31722512f
C37 n72 0 1.31722512f
C38 n74 0 1.31722512f
C39 n76 0 1.31722512f
C40 n78 0 1.31722512f
C41 n80 0 1.31722512f
C42 n82 0 1.31722512f
C43 n84 0 1.31722512f
C44 n86 0 1.31722512f
C45 n88 0 1.31722512f
C46 n90 0 1.31722512f
C47 n92 0 1.31722512f
C48 n94 0 1.31722512f
C49 n96 0 1.31722512f
C50 n98 0 1.31722512f
C51 n100 0 1.31722512f
C52 n102 0 1.31722512f
C53 n104 0 1.31722512f
C54 n106 0 1.31722512f
C55 n108 0 1.31722512f
C56 n110 0 1.31722512f
C57 n112 0 1.31722512f
C58 n114 0 1.31722512f
C59 n116 0 1.31722512f
C60 n118 0 1.31722512f
C61 n120 0 1.31722512f
C62 n122 0 1.31722512f
C63 n124 0 1.31722512f
C64 n126 0 1.31722512f
C65 n128 0 1.31722512f
C66 n130 0 1.31722512f
C67 n132 0 1.31722512f
C68 n134 0 1.31722512f
C69 n136 0 1.31722512f
C70 n138 0 1.31722512f
C71 n140 0 1.31722512f
C72 n142 0 1.31722512f
C73 n144 0 1.31722512f
C74 n146 0 1.31722512f
C75 n148 0 1.31722512f
C76 n150 0 1.31722512f
C77 n152 0 1.31722512f
C78 n154 0 1.31722512f
C79 n156 0 1.31722512f
C80 n158 0 1.31722512f
C81 n160 0 1.31722512f
C82 n162 0 1.31722512f
C83 n164 0 1.31722512f
C84 n166 0 1.31722512f
C85 n168 0 1.31722512f
C86 n170 0 1.31722512f
C87 n172 0 1.31722512f
C88 n174 0 1.31722512f
C89 n176 0 1.31722512f
C90 n178 0 1.31722512f
C91 n180 0 1.31722512f
C92 n182 0 1.31722512f
C93 n184 0 1.31722512f
C94 n186 0 1.31722512f
C95 n188 0 1.31722512f
C96 n190 0 1.31722512f
C97 n192 0 1.31722512f
C98 n194 0 1.31722512f
C99 n196 0 1.31722512f
C100 n198 0 1.31722512f
C101 s1_A 0 0.65861256f
C102 drv2_Y 0 0.65861256f
C103 n201 0 1.31722512f
C104 n203 0 1.31722512f
C105 n205 0 1.31722512f
C106 n207 0 1.31722512f
C107 n209 0 1.31722512f
C108 n211 0 1.31722512f
C109 n213 0 1.31722512f
C110 n215 0 1.31722512f
C111 n217 0 1.31722512f
C112 n219 0 1.31722512f
C113 n221 0 1.31722512f
C114 n223 0 1.31722512f
C115 n225 0 1.31722512f
C116 n227 0 1.31722512f
C117 n229 0 1.31722512f
C118 n231 0 1.31722512f
C119 n233 0 1.31722512f
C120 n235 0 1.31722512f
C121 n237 0 1.31722512f
C122 n239 0 1.31722512f
C123 n241 0 1.31722512f
C124 n243 0 1.31722512f
C125 n245 0 1.31722512f
C126 n247 0 1.31722512f
C127 n249 0 1.31722512f
C128 n251 0 1.31722512f
C129 n253 0 1.31722512f
C130 n255 0 1.31722512f
C131 n257 0 1.31722512f
C132 n259 0 1.31722512f
C133 n261 0 1.31722512f
C134 n263 0 1.31722512f
C135 n265 0 1.31722512f
C136 n267 0 1.31722512f
C137 n269 0 1.31722512f
C138 n271 0 1.31722512f
C139 n273 0 1.31722512f
C140 n275 0 1.31722512f
C141 n277 0 1.31722512f
C142 n279 0 1.31722512f
C143 n281 0 1.31722512f
C144 n283 0 1.31722512f
C145 n285 0 1.31722512f
C146 n287 0 1.31722512f
C147 n289 0 1.31722512f
C148 n291 0 1.31722512f
C149 n293 0 1.31722512f
C150 n295 0 1.31722512f
C151 n297 0 1.31722512f
C152 n299 0 1.31722512f
C153 n301 0 1.31722512f
C154 n303 0 1.31722512f
C155 n305 0 1.31722512f
C156 n307 0 1.31722512f
C157 n309 0 1.31722512f
C158 n311 0 1.31722512f
C159 n313 0 1.31722512f
C160 n315 0 1.31722512f
C161 n317 0 1.31722512f
C162 n319 0 1.31722512f
C163 n321 0 1.31722512f
C164 n323 0 1.31722512f
C165 n325 0 1.31722512f
C166 n327 0 1.31722512f
C167 n329 0 1.31722512f
C168 n331 0 1.31722512f
C169 n333 0 1.31722512f
C170 n335 0 1.31722512f
C171 n337 0 1.31722512f
C172 n339 0 1.31722512f
C173 n341 0 1.31722512f
C174 n343 0 1.31722512f
C175 n345 0 1.31722512f
C176 n347 0 1.31722512f
C177 n349 0 1.31722512f
C178 n351 0 1.31722512f
C179 n353 0 1.31722512f
C180 n355 0 1.31722512f
C181 n357 0 1.31722512f
C182 n359 0 1.31722512f
C183 n361 0 1.31722512f
C184 n363 0 1.31722512f
C185 n365 0 1.31722512f
C186 n367 0 1.31722512f
C187 n369 0 1.31722512f
C188 n371 0 1.31722512f
C189 n373 0 1.31722512f
C190 n375 0 1.31722512f
C191 n377 0 1.31722512f
C192 n379 0 1.31722512f
C193 n381 0 1.31722512f
C194 n383 0 1.31722512f
C195 n385 0 1.31722512f
C196 n387 0 1.31722512f
C197 n389 0 1.31722512f
C198 n391 0 1.31722512f
C199 n393 0 1.31722512f
C200 n395 0 1.31722512f
C201 n397 0 1.31722512f
C202 s2_A 0 0.65861256f
C203 drv3_Y 0 0.65861256f
C204 n400 0 1.31722512f
C205 n402 0 1.31722512f
C206 n404 0 1.31722512f
C207 n406 0 1.31722512f
C208 n408 0 1.31722512f
C209 n410 0 1.31722512f
C210 n412 0 1.31722512f
C211 n414 0 1.31722512f
C212 n416 0 1.31722512f
C213 n418 0 1.31722512f
C214 n420 0 1.31722512f
C215 n422 0 1.31722512f
C216 n424 0 1.31722512f
C217 n426 0 1.31722512f
C218 n428 0 1.31722512f
C219 n430 0 1.31722512f
C220 n432 0 1.31722512f
C221 n434 0 1.31722512f
C222 n436 0 1.31722512f
C223 n438 0 1.31722512f
C224 n440 0 1.31722512f
C225 n442 0 1.31722512f
C226 n444 0 1.31722512f
C227 n446 0 1.31722512f
C228 n448 0 1.31722512f
C229 n450 0 1.31722512f
C230 n452 0 1.31722512f
C231 n454 0 1.31722512f
C232 n456 0 1.31722512f
C233 n458 0 1.31722512f
C234 n460 0 1.31722512f
C235 n462 0 1.31722512f
C236 n464 0 1.31722512f
C237 n466 0 1.31722512f
C238 n468 0 1.31722512f
C239 n470 0 1.31722512f
C240 n472 0 1.31722512f
C241 n474 0 1.31722512f
C242 n476 0 1.31722512f
C243 n478 0 1.31722512f
C244 n480 0 1.31722512f
C245 n482 0 1.31722512f
C246 n484 0 1.31722512f
C247 n486 0 1.31722512f
C248 n488 0 1.31722512f
C249 n490 0 1.31722512f
C250 n492 0 1.31722512f
C251 n494 0 1.31722512f
C252 n496 0 1.31722512f
C253 n498 0 1.31722512f
C254 n500 0 1.31722512f
C255 n502 0 1.31722512f
C256 n504 0 1.31722512f
C257 n506 0 1.31722512f
C258 n508 0 1.31722512f
C259 n510 0 1.31722512f
C260 n512 0 1.31722512f
C261 n514 0 1.31722512f
C262 n516 0 1.31722512f
C263 n518 0 1.31722512f
C264 n520 0 1.31722512f
C265 n522 0 1.31722512f
C266 n524 0 1.31722512f
C267 n526 0 1.31722512f
C268 n528 0 1.31722512f
C269 n530 0 1.31722512f
C270 n532 0 1.31722512f
C271 n534 0 1.31722512f
C272 n536 0 1.31722512f
C273 n538 0 1.31722512f
C274 n540 0 1.31722512f
C275 n542 0 1.31722512f
C276 n544 0 1.31722512f
C277 n546 0 1.31722512f
C278 n548 0 1.31722512f
C279 n550 0 1.31722512f
C280 n552 0 1.31722512f
C281 n554 0 1.31722512f
C282 n556 0 1.31722512f
C283 n558 0 1.31722512f
C284 n560 0 1.31722512f
C285 n562 0 1.31722512f
C286 n564 0 1.31722512f
C287 n566 0 1.31722512f
C288 n568 0 1.31722512f
C289 n570 0 1.31722512f
C290 n572 0 1.31722512f
C291 n574 0 1.31722512f
C292 n576 0 1.31722512f
C293 n578 0 1.31722512f
C294 n580 0 1.31722512f
C295 n582 0 1.31722512f
C296 n584 0 1.31722512f
C297 n586 0 1.31722512f
C298 n588 0 1.31722512f
C299 n590 0 1.31722512f
C300 n592 0 1.31722512f
C301 n594 0 1.31722512f
C302 n596 0 1.31722512f
C303 s3_A 0 0.65861256f
* coupling capacitance between facing nodes of neighbouring lines: pi halves
C304 drv_Y drv2_Y 0.5813487188f
C305 n2 n201 1.162697438f
C306 n4 n203 1.162697438f
C307 n6 n205 1.162697438f
C308 n8 n207 1.162697438f
C309 n10 n209 1.162697438f
C310 n12 n211 1.162697438f
C311 n14 n213 1.162697438f
C312 n16 n215 1.162697438f
C313 n18 n217 1.162697438f
C314 n20 n219 1.162697438f
C315 n22 n221 1.162697438f
C316 n24 n223 1.162697438f
C317 n26 n225 1.162697438f
C318 n28 n227 1.162697438f
C319 n30 n229 1.162697438f
C320 n32 n231 1.162697438f
C321 n34 n233 1.162697438f
C322 n36 n235 1.162697438f
C323 n38 n237 1.162697438f
C324 n40 n239 1.162697438f
C325 n42 n241 1.162697438f
C326 n44 n243 1.162697438f
C327 n46 n245 1.162697438f
C328 n48 n247 1.162697438f
C329 n50 n249 1.162697438f
C330 n52 n251 1.162697438f
C331 n54 n253 1.162697438f
C332 n56 n255 1.162697438f
C333 n58 n257 1.162697438f
C334 n60 n259 1.162697438f
C335 n62 n261 1.162697438f
C336 n64 n263 1.162697438f
C337 n66 n265 1.162697438f
C338 n68 n267 1.162697438f
C339 n70 n269 1.162697438f
C340 n72 n271 1.162697438f
C341 n74 n273 1.162697438f
C342 n76 n275 1.162697438f
C343 n78 n277 1.162697438f
C344 n80 n279 1.162697438f
C345 n82 n281 1.162697438f
C346 n84 n283 1.162697438f
C347 n86 n285 1.162697438f
C348 n88 n287 1.162697438f
C349 n90 n289 1.162697438f
C350 n92 n291 1.162697438f
C351 n94 n293 1.162697438f
C352 n96 n295 1.162697438f
C353 n98 n297 1.162697438f
C354 n100 n299 1.162697438f
C355 n102 n301 1.162697438f
C356 n104 n303 1.162697438f
C357 n106 n305 1.162697438f
C358 n108 n307 1.162697438f
C359 n110 n309 1.162697438f
C360 n112 n311 1.162697438f
C361 n114 n313 1.162697438f
C362 n116 n315 1.162697438f
C363 n118 n317 1.162697438f
C364 n120 n319 1.162697438f
C365 n122 n321 1.162697438f
C366 n124 n323 1.162697438f
C367 n126 n325 1.162697438f
C368 n128 n327 1.162697438f
C369 n130 n329 1.162697438f
C370 n132 n331 1.162697438f
C371 n134 n333 1.162697438f
C372 n136 n335 1.162697438f
C373 n138 n337 1.162697438f
C374 n140 n339 1.162697438f
C375 n142 n341 1.162697438f
C376 n144 n343 1.162697438f
C377 n146 n345 1.162697438f
C378 n148 n347 1.162697438f
C379 n150 n349 1.162697438f
C380 n152 n351 1.162697438f
C381 n154 n353 1.162697438f
C382 n156 n355 1.162697438f
C383 n158 n357 1.162697438f
C384 n160 n359 1.162697438f
C385 n162 n361 1.162697438f
C386 n164 n363 1.162697438f
C387 n166 n365 1.162697438f
C388 n168 n367 1.162697438f
C389 n170 n369 1.162697438f
C390 n172 n371 1.162697438f
C391 n174 n373 1.162697438f
C392 n176 n375 1.162697438f
C393 n178 n377 1.162697438f
C394 n180 n379 1.162697438f
C395 n182 n381 1.162697438f
C396 n184 n383 1.162697438f
C397 n186 n385 1.162697438f
C398 n188 n387 1.162697438f
C399 n190 n389 1.162697438f
C400 n192 n391 1.162697438f
C401 n194 n393 1.162697438f
C402 n196 n395 1.162697438f
C403 n198 n397 1.162697438f
C404 s1_A s2_A 0.5813487188f
C405 drv2_Y drv3_Y 0.5813487188f
C406 n201 n400 1.162697438f
C407 n203 n402 1.162697438f
C408 n205 n404 1.162697438f
C409 n207 n406 1.162697438f
C410 n209 n408 1.162697438f
C411 n211 n410 1.162697438f
C412 n213 n412 1.162697438f
C413 n215 n414 1.162697438f
C414 n217 n416 1.162697438f
C415 n219 n418 1.162697438f
C416 n221 n420 1.162697438f
C417 n223 n422 1.162697438f
C418 n225 n424 1.162697438f
C419 n227 n426 1.162697438f
C420 n229 n428 1.162697438f
C421 n231 n430 1.162697438f
C422 n233 n432 1.162697438f
C423 n235 n434 1.162697438f
C424 n237 n436 1.162697438f
C425 n239 n438 1.162697438f
C426 n241 n440 1.162697438f
C427 n243 n442 1.162697438f
C428 n245 n444 1.162697438f
C429 n247 n446 1.162697438f
C430 n249 n448 1.162697438f
C431 n251 n450 1.162697438f
C432 n253 n452 1.162697438f
C433 n255 n454 1.162697438f
C434 n257 n456 1.162697438f
C435 n259 n458 1.162697438f
C436 n261 n460 1.162697438f
C437 n263 n462 1.162697438f
C438 n265 n464 1.162697438f
C439 n267 n466 1.162697438f
C440 n269 n468 1.162697438f
C441 n271 n470 1.162697438f
C442 n273 n472 1.162697438f
C443 n275 n474 1.162697438f
C444 n277 n476 1.162697438f
C445 n279 n478 1.162697438f
C446 n281 n480 1.162697438f
C447 n283 n482 1.162697438f
C448 n285 n484 1.162697438f
C449 n287 n486 1.162697438f
C450 n289 n488 1.162697438f
C451 n291 n490 1.162697438f
C452 n293 n492 1.162697438f
C453 n295 n494 1.162697438f
C454 n297 n496 1.162697438f
C455 n299 n498 1.162697438f
C456 n301 n500 1.162697438f
C457 n303 n502 1.162697438f
C458 n305 n504 1.162697438f
C459 n307 n506 1.162697438f
C460 n309 n508 1.162697438f
C461 n311 n510 1.162697438f
C462 n313 n512 1.162697438f
C463 n315 n514 1.162697438f
C464 n317 n516 1.162697438f
C465 n319 n518 1.162697438f
C466 n321 n520 1.162697438f
C467 n323 n522 1.162697438f
C468 n325 n524 1.162697438f
C469 n327 n526 1.162697438f
C470 n329 n528 1.162697438f
C471 n331 n530 1.162697438f
C472 n333 n532 1.162697438f
C473 n335 n534 1.162697438f
C474 n337 n536 1.162697438f
C475 n339 n538 1.162697438f
C476 n341 n540 1.162697438f
C477 n343 n542 1.162697438f
C478 n345 n544 1.162697438f
C479 n347 n546 1.162697438f
C480 n349 n548 1.162697438f
C481 n351 n550 1.162697438f
C482 n353 n552 1.162697438f
C483 n355 n554 1.162697438f
C484 n357 n556 1.162697438f
C485 n359 n558 1.162697438f
C486 n361 n560 1.162697438f
C487 n363 n562 1.162697438f
C488 n365 n564 1.162697438f
C489 n367 n566 1.162697438f
C490 n369 n568 1.162697438f
C491 n371 n570 1.162697438f
C492 n373 n572 1.162697438f
C493 n375 n574 1.162697438f
C494 n377 n576 1.162697438f
C495 n379 n578 1.162697438f
C496 n381 n580 1.162697438f
C497 n383 n582 1.162697438f
C498 n385 n584 1.162697438f
C499 n387 n586 1.162697438f
C500 n389 n588 1.162697438f
C501 n391 n590 1.162697438f
C502 n393 n592 1.162697438f
C503 n395 n594 1.162697438f
C504 n397 n596 1.162697438f
C505 s2_A s3_A 0.5813487188f
.ends coupled3
