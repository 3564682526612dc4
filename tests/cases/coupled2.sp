* coupled2: coupled RLC test net, 2 parallel met5 lines, written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* 2 lines of 1500 um on neighbouring met5 tracks (PITCH 3.4 um, spacing PITCH - WIDTH = 1.8 um),
* 100 sections each: R then L in series, C to ground and to the facing node of each neighbour in pi halves.
* The whole bus is one subckt (one SPEF *D_NET): Wovel reduces it as one multiport.
* Pins: near ends first (drv_Y drv2_Y; drv_Y drives line 1, each other driver holds its line
* at rest), then the far ends (s1_A s2_A).
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef, RCX rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
* met5: RPERSQ 0.0358 ohm/sq, CPERSQDIST 6.32063e-6 pF/um2, EDGECAPACITANCE 3.8851e-5 pF/um, WIDTH 1.6 um -> 0.022375 ohm/um, 0.087815008 fF/um
* coupling to one neighbour: RCX table 'Metal 6 OVER 0' coupling column at 1.8 um, linear in spacing: 0.0775131625 fF/um
* inductance (THICKNESS 1.2 um from the tech LEF): partial self of one line 2.24315 nH (Ruehli 1972 bar formula),
* spread evenly over the sections: 22.43149605 pH each; mutual of parallel filaments (Grover 1946):
* lines 1 apart (3.4 um): M 1.73546 nH, k 0.7736698665
* the 2x2 inductance matrix is positive definite (smallest Cholesky pivot 0.4014 of L).
* SPEF has no mutual inductance: the SPEF copy carries the section inductors (*INDUC) without the K couplings.
* pin access vias left out
* 402 nodes, R per line 33.5625 ohm, ground C 263.445024 fF, coupling C 116.2697438 fF,
* Elmore delay of line 1 with the coupling grounded (ps, ideal step at drv_Y; L does not enter it): s1_A 4.162
.subckt coupled2 drv_Y drv2_Y s1_A s2_A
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
* mutual inductance of facing sections: k = M/sqrt(L1 L2)
K1 L1 L101 0.7736698665
K2 L2 L102 0.7736698665
K3 L3 L103 0.7736698665
K4 L4 L104 0.7736698665
K5 L5 L105 0.7736698665
K6 L6 L106 0.7736698665
K7 L7 L107 0.7736698665
K8 L8 L108 0.7736698665
K9 L9 L109 0.7736698665
K10 L10 L110 0.7736698665
K11 L11 L111 0.7736698665
K12 L12 L112 0.7736698665
K13 L13 L113 0.7736698665
K14 L14 L114 0.7736698665
K15 L15 L115 0.7736698665
K16 L16 L116 0.7736698665
K17 L17 L117 0.7736698665
K18 L18 L118 0.7736698665
K19 L19 L119 0.7736698665
K20 L20 L120 0.7736698665
K21 L21 L121 0.7736698665
K22 L22 L122 0.7736698665
K23 L23 L123 0.7736698665
K24 L24 L124 0.7736698665
K25 L25 L125 0.7736698665
K26 L26 L126 0.7736698665
K27 L27 L127 0.7736698665
K28 L28 L128 0.7736698665
K29 L29 L129 0.7736698665
K30 L30 L130 0.7736698665
K31 L31 L131 0.7736698665
K32 L32 L132 0.7736698665
K33 L33 L133 0.7736698665
K34 L34 L134 0.7736698665
K35 L35 L135 0.7736698665
K36 L36 L136 0.7736698665
K37 L37 L137 0.7736698665
K38 L38 L138 0.7736698665
K39 L39 L139 0.7736698665
K40 L40 L140 0.7736698665
K41 L41 L141 0.7736698665
K42 L42 L142 0.7736698665
K43 L43 L143 0.7736698665
K44 L44 L144 0.7736698665
K45 L45 L145 0.7736698665
K46 L46 L146 0.7736698665
K47 L47 L147 0.7736698665
K48 L48 L148 0.7736698665
K49 L49 L149 0.7736698665
K50 L50 L150 0.7736698665
K51 L51 L151 0.7736698665
K52 L52 L152 0.7736698665
K53 L53 L153 0.7736698665
K54 L54 L154 0.7736698665
K55 L55 L155 0.7736698665
K56 L56 L156 0.7736698665
K57 L57 L157 0.7736698665
K58 L58 L158 0.7736698665
K59 L59 L159 0.7736698665
K60 L60 L160 0.7736698665
K61 L61 L161 0.7736698665
K62 L62 L162 0.7736698665
K63 L63 L163 0.7736698665
K64 L64 L164 0.7736698665
K65 L65 L165 0.7736698665
K66 L66 L166 0.7736698665
K67 L67 L167 0.7736698665
K68 L68 L168 0.7736698665
K69 L69 L169 0.7736698665
K70 L70 L170 0.7736698665
K71 L71 L171 0.7736698665
K72 L72 L172 0.7736698665
K73 L73 L173 0.7736698665
K74 L74 L174 0.7736698665
K75 L75 L175 0.7736698665
K76 L76 L176 0.7736698665
K77 L77 L177 0.7736698665
K78 L78 L178 0.7736698665
K79 L79 L179 0.7736698665
K80 L80 L180 0.7736698665
K81 L81 L181 0.7736698665
K82 L82 L182 0.7736698665
K83 L83 L183 0.7736698665
K84 L84 L184 0.7736698665
K85 L85 L185 0.7736698665
K86 L86 L186 0.7736698665
K87 L87 L187 0.7736698665
K88 L88 L188 0.7736698665
K89 L89 L189 0.7736698665
K90 L90 L190 0.7736698665
K91 L91 L191 0.7736698665
K92 L92 L192 0.7736698665
K93 L93 L193 0.7736698665
K94 L94 L194 0.7736698665
K95 L95 L195 0.7736698665
K96 L96 L196 0.7736698665
K97 L97 L197 0.7736698665
K98 L98 L198 0.7736698665
K99 L99 L199 0.7736698665
K100 L100 L200 0.7736698665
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
* coupling capacitance between facing nodes of neighbouring lines: pi halves
C203 drv_Y drv2_Y 0.5813487188f
C204 n2 n201 1.162697438f
C205 n4 n203 1.162697438f
C206 n6 n205 1.162697438f
C207 n8 n207 1.162697438f
C208 n10 n209 1.162697438f
C209 n12 n211 1.162697438f
C210 n14 n213 1.162697438f
C211 n16 n215 1.162697438f
C212 n18 n217 1.162697438f
C213 n20 n219 1.162697438f
C214 n22 n221 1.162697438f
C215 n24 n223 1.162697438f
C216 n26 n225 1.162697438f
C217 n28 n227 1.162697438f
C218 n30 n229 1.162697438f
C219 n32 n231 1.162697438f
C220 n34 n233 1.162697438f
C221 n36 n235 1.162697438f
C222 n38 n237 1.162697438f
C223 n40 n239 1.162697438f
C224 n42 n241 1.162697438f
C225 n44 n243 1.162697438f
C226 n46 n245 1.162697438f
C227 n48 n247 1.162697438f
C228 n50 n249 1.162697438f
C229 n52 n251 1.162697438f
C230 n54 n253 1.162697438f
C231 n56 n255 1.162697438f
C232 n58 n257 1.162697438f
C233 n60 n259 1.162697438f
C234 n62 n261 1.162697438f
C235 n64 n263 1.162697438f
C236 n66 n265 1.162697438f
C237 n68 n267 1.162697438f
C238 n70 n269 1.162697438f
C239 n72 n271 1.162697438f
C240 n74 n273 1.162697438f
C241 n76 n275 1.162697438f
C242 n78 n277 1.162697438f
C243 n80 n279 1.162697438f
C244 n82 n281 1.162697438f
C245 n84 n283 1.162697438f
C246 n86 n285 1.162697438f
C247 n88 n287 1.162697438f
C248 n90 n289 1.162697438f
C249 n92 n291 1.162697438f
C250 n94 n293 1.162697438f
C251 n96 n295 1.162697438f
C252 n98 n297 1.162697438f
C253 n100 n299 1.162697438f
C254 n102 n301 1.162697438f
C255 n104 n303 1.162697438f
C256 n106 n305 1.162697438f
C257 n108 n307 1.162697438f
C258 n110 n309 1.162697438f
C259 n112 n311 1.162697438f
C260 n114 n313 1.162697438f
C261 n116 n315 1.162697438f
C262 n118 n317 1.162697438f
C263 n120 n319 1.162697438f
C264 n122 n321 1.162697438f
C265 n124 n323 1.162697438f
C266 n126 n325 1.162697438f
C267 n128 n327 1.162697438f
C268 n130 n329 1.162697438f
C269 n132 n331 1.162697438f
C270 n134 n333 1.162697438f
C271 n136 n335 1.162697438f
C272 n138 n337 1.162697438f
C273 n140 n339 1.162697438f
C274 n142 n341 1.162697438f
C275 n144 n343 1.162697438f
C276 n146 n345 1.162697438f
C277 n148 n347 1.162697438f
C278 n150 n349 1.162697438f
C279 n152 n351 1.162697438f
C280 n154 n353 1.162697438f
C281 n156 n355 1.162697438f
C282 n158 n357 1.162697438f
C283 n160 n359 1.162697438f
C284 n162 n361 1.162697438f
C285 n164 n363 1.162697438f
C286 n166 n365 1.162697438f
C287 n168 n367 1.162697438f
C288 n170 n369 1.162697438f
C289 n172 n371 1.162697438f
C290 n174 n373 1.162697438f
C291 n176 n375 1.162697438f
C292 n178 n377 1.162697438f
C293 n180 n379 1.162697438f
C294 n182 n381 1.162697438f
C295 n184 n383 1.162697438f
C296 n186 n385 1.162697438f
C297 n188 n387 1.162697438f
C298 n190 n389 1.162697438f
C299 n192 n391 1.162697438f
C300 n194 n393 1.162697438f
C301 n196 n395 1.162697438f
C302 n198 n397 1.162697438f
C303 s1_A s2_A 0.5813487188f
.ends coupled2
