* rlc_tree: RLC test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* An RLC tree: a met5 trunk of R-L sections from the driver splits (one via4 cut) into two met4
* branches of different length, RC only: at 0.35/t_r = 7 GHz (a 50 ps edge) R per um is about 3x
* wL per um on met4 (0.3 um wide) but about 1/3 of it on met5, so inductance matters on the trunk
* only, and the net mixes an RLC part with RC parts as a selective inductance extraction does.
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef
* Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um in pi cells,
* values rounded to 10 significant digits.
* met4: RPERSQ 0.056 ohm/sq, CPERSQDIST 8.41537e-6 pF/um2, EDGECAPACITANCE 3.6676e-5 pF/um, WIDTH 0.3 um -> 0.1866666667 ohm/um, 0.075876611 fF/um
* met5: RPERSQ 0.0358 ohm/sq, CPERSQDIST 6.32063e-6 pF/um2, EDGECAPACITANCE 3.8851e-5 pF/um, WIDTH 1.6 um -> 0.022375 ohm/um, 0.087815008 fF/um
* layer change through one via4 cut: tech LEF RESISTANCE 0.891 ohm
* met5 1000 um: THICKNESS 1.2 um (tech LEF); partial self inductance of the whole wire 1.41438 nH
* (Ruehli 1972 bar formula), spread evenly over its 100 R-L sections: 14.1438 pH each
* pin access vias left out
* 385 nodes, total R 364.8660001 ohm, total C 226.6692061 fF,
* Elmore delay (ps, ideal step at drv_Y; L does not enter it): s1_A 4.85, s2_A 14.67, s3_A 20.4
.subckt rlc_tree drv_Y s1_A s2_A s3_A
* met5 1000 um, 100 R-L sections of 10 um
R1 drv_Y n1 0.22375 $ driver end
R2 n2 n3 0.22375
R3 n4 n5 0.22375
R4 n6 n7 0.22375
R5 n8 n9 0.22375
R6 n10 n11 0.22375
R7 n12 n13 0.22375
R8 n14 n15 0.22375
R9 n16 n17 0.22375
R10 n18 n19 0.22375
R11 n20 n21 0.22375
R12 n22 n23 0.22375
R13 n24 n25 0.22375
R14 n26 n27 0.22375
R15 n28 n29 0.22375
R16 n30 n31 0.22375
R17 n32 n33 0.22375
R18 n34 n35 0.22375
R19 n36 n37 0.22375
R20 n38 n39 0.22375
R21 n40 n41 0.22375
R22 n42 n43 0.22375
R23 n44 n45 0.22375
R24 n46 n47 0.22375
R25 n48 n49 0.00022375k
R26 n50 n51 0.22375
R27 n52 n53 0.22375
R28 n54 n55 0.22375
R29 n56 n57 0.22375
R30 n58 n59 0.22375
R31 n60 n61 0.22375
R32 n62 n63 0.22375
R33 n64 n65 0.22375
R34 n66 n67 0.22375
R35 n68 n69 0.22375
R36 n70 n71 0.22375
R37 n72 n73 0.22375
R38 n74 n75 0.22375
R39 n76 n77 0.22375
R40 n78 n79
+ 0.22375
R41 n80 n81 0.22375
R42 n82 n83 0.22375
R43 n84 n85 0.22375
R44 n86 n87 0.22375
R45 n88 n89 0.22375
R46 n90 n91 0.22375
R47 n92 n93 0.22375
R48 n94 n95 0.22375
R49 n96 n97 0.22375
R50 n98 n99 0.00022375k
R51 n100 n101 0.22375
R52 n102 n103 0.22375
R53 n104 n105 0.22375
R54 n106 n107 0.22375
R55 n108 n109 0.22375
R56 n110 n111 0.22375
R57 n112 n113 0.22375
R58 n114 n115 0.22375
R59 n116 n117 0.22375
R60 n118 n119 0.22375
R61 n120 n121 0.22375
R62 n122 n123 0.22375
R63 n124 n125 0.22375
R64 n126 n127 0.22375
R65 n128 n129 0.22375
R66 n130 n131 0.22375
R67 n132 n133 0.22375
R68 n134 n135 0.22375
R69 n136 n137 0.22375
R70 n138 n139 0.22375
R71 n140 n141 0.22375
R72 n142 n143 0.22375
R73 n144 n145 0.22375
R74 n146 n147 0.22375
R75 n148 n149 0.00022375k
R76 n150 n151 0.22375
R77 n152 n153 0.22375
R78 n154 n155 0.22375
R79 n156 n157 0.22375
R80 n158 n159
+ 0.22375
R81 n160 n161 0.22375
R82 n162 n163 0.22375
R83 n164 n165 0.22375
R84 n166 n167 0.22375
R85 n168 n169 0.22375
R86 n170 n171 0.22375
R87 n172 n173 0.22375
R88 n174 n175 0.22375
R89 n176 n177 0.22375
R90 n178 n179 0.22375
R91 n180 n181 0.22375
R92 n182 n183 0.22375
R93 n184 n185 0.22375
R94 n186 n187 0.22375
R95 n188 n189 0.22375
R96 n190 n191 0.22375
R97 n192 n193 0.22375
R98 n194 n195 0.22375
R99 n196 n197 0.22375
R100 n198 n199 0.00022375k
* via via4 (met5-met4): one cut, tech LEF RESISTANCE
R101 n200 n201 0.891 ; one cut
* met4 300 um, 30 cells of 10 um
R102 n201 n202 1.866666667
R103 n202 n203 1.866666667
R104 n203 n204 1.866666667
R105 n204 n205 1.866666667
R106 n205 n206 1.866666667
R107 n206 n207 1.866666667
R108 n207 n208 1.866666667
R109 n208 n209 1.866666667
R110 n209 n210 1.866666667
R111 n210 n211 1.866666667
R112 n211 n212 1.866666667
R113 n212 n213 1.866666667
R114 n213 n214 1.866666667
R115 n214 n215 1.866666667
R116 n215 n216 1.866666667
R117 n216 n217 1.866666667
R118 n217 n218 1.866666667
R119 n218 n219 1.866666667
R120 n219 n220
+ 1.866666667
R121 n220 n221 1.866666667
R122 n221 n222 1.866666667
R123 n222 n223 1.866666667
R124 n223 n224 1.866666667
R125 n224 n225 0.001866666667k
R126 n225 n226 1.866666667
R127 n226 n227 1.866666667
R128 n227 n228 1.866666667
R129 n228 n229 1.866666667
R130 n229 n230 1.866666667
R131 n230 s1_A 1.866666667
* met4 600 um, 60 cells of 10 um
R132 n201 n231 1.866666667
R133 n231 n232 1.866666667
R134 n232 n233 1.866666667
R135 n233 n234 1.866666667
R136 n234 n235 1.866666667
R137 n235 n236 1.866666667
R138 n236 n237 1.866666667
R139 n237 n238 1.866666667
R140 n238 n239 1.866666667
R141 n239 n240 1.866666667
R142 n240 n241 1.866666667
R143 n241 n242 1.866666667
R144 n242 n243 1.866666667
R145 n243 n244 1.866666667
R146 n244 n245 1.866666667
R147 n245 n246 1.866666667
R148 n246 n247 1.866666667
R149 n247 n248 1.866666667
R150 n248 n249 0.001866666667k
R151 n249 n250 1.866666667
R152 n250 n251 1.866666667
R153 n251 n252 1.866666667
R154 n252 n253 1.866666667
R155 n253 n254 1.866666667
R156 n254 n255 1.866666667
R157 n255 n256 1.866666667
R158 n256 n257 1.866666667
R159 n257 n258 1.866666667
R160 n258 n259
+ 1.866666667
R161 n259 n260 1.866666667
R162 n260 n261 1.866666667
R163 n261 n262 1.866666667
R164 n262 n263 1.866666667
R165 n263 n264 1.866666667
R166 n264 n265 1.866666667
R167 n265 n266 1.866666667
R168 n266 n267 1.866666667
R169 n267 n268 1.866666667
R170 n268 n269 1.866666667
R171 n269 n270 1.866666667
R172 n270 n271 1.866666667
R173 n271 n272 1.866666667
R174 n272 n273 1.866666667
R175 n273 n274 0.001866666667k
R176 n274 n275 1.866666667
R177 n275 n276 1.866666667
R178 n276 n277 1.866666667
R179 n277 n278 1.866666667
R180 n278 n279 1.866666667
R181 n279 n280 1.866666667
R182 n280 n281 1.866666667
R183 n281 n282 1.866666667
R184 n282 n283 1.866666667
R185 n283 n284 1.866666667
R186 n284 n285 1.866666667
R187 n285 n286 1.866666667
R188 n286 n287 1.866666667
R189 n287 n288 1.866666667
R190 n288 n289 1.866666667
R191 n289 n290 1.866666667
* met4 30 um, 3 cells of 10 um
R192 n290 n291 1.866666667
R193 n291 n292 1.866666667
R194 n292 s2_A 1.866666667
* met4 900 um, 90 cells of 10 um
R195 n290 n293 1.866666667
R196 n293 n294 1.866666667
R197 n294 n295 1.866666667
R198 n295 n296 1.866666667
R199 n296 n297 1.866666667
R200 n297 n298
+ 0.001866666667k
R201 n298 n299 1.866666667
R202 n299 n300 1.866666667
R203 n300 n301 1.866666667
R204 n301 n302 1.866666667
R205 n302 n303 1.866666667
R206 n303 n304 1.866666667
R207 n304 n305 1.866666667
R208 n305 n306 1.866666667
R209 n306 n307 1.866666667
R210 n307 n308 1.866666667
R211 n308 n309 1.866666667
R212 n309 n310 1.866666667
R213 n310 n311 1.866666667
R214 n311 n312 1.866666667
R215 n312 n313 1.866666667
R216 n313 n314 1.866666667
R217 n314 n315 1.866666667
R218 n315 n316 1.866666667
R219 n316 n317 1.866666667
R220 n317 n318 1.866666667
R221 n318 n319 1.866666667
R222 n319 n320 1.866666667
R223 n320 n321 1.866666667
R224 n321 n322 1.866666667
R225 n322 n323 0.001866666667k
R226 n323 n324 1.866666667
R227 n324 n325 1.866666667
R228 n325 n326 1.866666667
R229 n326 n327 1.866666667
R230 n327 n328 1.866666667
R231 n328 n329 1.866666667
R232 n329 n330 1.866666667
R233 n330 n331 1.866666667
R234 n331 n332 1.866666667
R235 n332 n333 1.866666667
R236 n333 n334 1.866666667
R237 n334 n335 1.866666667
R238 n335 n336 1.866666667
R239 n336 n337 1.866666667
R240 n337 n338
+ 1.866666667
R241 n338 n339 1.866666667
R242 n339 n340 1.866666667
R243 n340 n341 1.866666667
R244 n341 n342 1.866666667
R245 n342 n343 1.866666667
R246 n343 n344 1.866666667
R247 n344 n345 1.866666667
R248 n345 n346 1.866666667
R249 n346 n347 1.866666667
R250 n347 n348 0.001866666667k
R251 n348 n349 1.866666667
R252 n349 n350 1.866666667
R253 n350 n351 1.866666667
R254 n351 n352 1.866666667
R255 n352 n353 1.866666667
R256 n353 n354 1.866666667
R257 n354 n355 1.866666667
R258 n355 n356 1.866666667
R259 n356 n357 1.866666667
R260 n357 n358 1.866666667
R261 n358 n359 1.866666667
R262 n359 n360 1.866666667
R263 n360 n361 1.866666667
R264 n361 n362 1.866666667
R265 n362 n363 1.866666667
R266 n363 n364 1.866666667
R267 n364 n365 1.866666667
R268 n365 n366 1.866666667
R269 n366 n367 1.866666667
R270 n367 n368 1.866666667
R271 n368 n369 1.866666667
R272 n369 n370 1.866666667
R273 n370 n371 1.866666667
R274 n371 n372 1.866666667
R275 n372 n373 0.001866666667k
R276 n373 n374 1.866666667
R277 n374 n375 1.866666667
R278 n375 n376 1.866666667
R279 n376 n377 1.866666667
R280 n377 n378
+ 1.866666667
R281 n378 n379 1.866666667
R282 n379 n380 1.866666667
R283 n380 n381 1.866666667
R284 n381 s3_A 1.866666667
* met5 1000 um, 100 R-L sections of 10 um: inductor of each section
L1 n1 n2 14.14381768p
L2 n3 n4 14.14381768p
L3 n5 n6 14.14381768p
L4 n7 n8 14.14381768p
L5 n9 n10 14.14381768p
L6 n11 n12 14.14381768p
L7 n13 n14 14.14381768p
L8 n15 n16 14.14381768p
L9 n17 n18 14.14381768p
L10 n19 n20 14.14381768p
L11 n21 n22 14.14381768p
L12 n23 n24 14.14381768p
L13 n25 n26 14.14381768p
L14 n27 n28 14.14381768p
L15 n29 n30 14.14381768p
L16 n31 n32 14.14381768p
L17 n33 n34 14.14381768p
L18 n35 n36 14.14381768p
L19 n37 n38 14.14381768p
L20 n39 n40 14.14381768p
L21 n41 n42 14.14381768p
L22 n43 n44 14.14381768p
L23 n45 n46 14.14381768p
L24 n47 n48 14.14381768p
L25 n49 n50 14.14381768p
L26 n51 n52 14.14381768p
L27 n53 n54 14.14381768p
L28 n55 n56 14.14381768p
L29 n57 n58 14.14381768p
L30 n59 n60 14.14381768p
L31 n61 n62 14.14381768p
L32 n63 n64 14.14381768p
L33 n65 n66 14.14381768p
L34 n67 n68 14.14381768p
L35 n69 n70 14.14381768p
L36 n71 n72 14.14381768p
L37 n73 n74 14.14381768p
L38 n75 n76 14.14381768p
L39 n77 n78 14.14381768p
L40 n79 n80 14.14381768p
L41 n81 n82 14.14381768p
L42 n83 n84 14.14381768p
L43 n85 n86 14.14381768p
L44 n87 n88 14.14381768p
L45 n89 n90 14.14381768p
L46 n91 n92 14.14381768p
L47 n93 n94 14.14381768p
L48 n95 n96 14.14381768p
L49 n97 n98 14.14381768p
L50 n99 n100 14.14381768p
L51 n101 n102 14.14381768p
L52 n103 n104 14.14381768p
L53 n105 n106 14.14381768p
L54 n107 n108 14.14381768p
L55 n109 n110 14.14381768p
L56 n111 n112 14.14381768p
L57 n113 n114 14.14381768p
L58 n115 n116 14.14381768p
L59 n117 n118 14.14381768p
L60 n119 n120 14.14381768p
L61 n121 n122 14.14381768p
L62 n123 n124 14.14381768p
L63 n125 n126 14.14381768p
L64 n127 n128 14.14381768p
L65 n129 n130 14.14381768p
L66 n131 n132 14.14381768p
L67 n133 n134 14.14381768p
L68 n135 n136 14.14381768p
L69 n137 n138 14.14381768p
L70 n139 n140 14.14381768p
L71 n141 n142 14.14381768p
L72 n143 n144 14.14381768p
L73 n145 n146 14.14381768p
L74 n147 n148 14.14381768p
L75 n149 n150 14.14381768p
L76 n151 n152 14.14381768p
L77 n153 n154 14.14381768p
L78 n155 n156 14.14381768p
L79 n157 n158 14.14381768p
L80 n159 n160 14.14381768p
L81 n161 n162 14.14381768p
L82 n163 n164 14.14381768p
L83 n165 n166 14.14381768p
L84 n167 n168 14.14381768p
L85 n169 n170 14.14381768p
L86 n171 n172 14.14381768p
L87 n173 n174 14.14381768p
L88 n175 n176 14.14381768p
L89 n177 n178 14.14381768p
L90 n179 n180 14.14381768p
L91 n181 n182 14.14381768p
L92 n183 n184 14.14381768p
L93 n185 n186 14.14381768p
L94 n187 n188 14.14381768p
L95 n189 n190 14.14381768p
L96 n191 n192 14.14381768p
L97 n193 n194 14.14381768p
L98 n195 n196 14.14381768p
L99 n197 n198 14.14381768p
L100 n199 n200 14.14381768p
* node capacitance to ground: the pi halves of the adjacent cells
C1 drv_Y 0 0.43907504f
C2 n2
+ 0 0.87815008f
C3 n4 0 0.87815008f
C4 n6 0 0.87815008f
C5 n8 0 0.87815008f
C6 n10 0 0.87815008f
C7 n12 0 0.87815008f
C8 n14 0 0.87815008f
C9 n16 0 0.87815008f
C10 n18 0 0.87815008f
C11 n20 0 0.87815008f
C12 n22 0 0.87815008f
C13 n24 0 0.87815008f
C14 n26 0 0.87815008f
C15 n28 0 0.87815008f
C16 n30 0 0.87815008f
C17 n32 0 0.87815008f
C18 n34 0 0.87815008f
C19 n36 0 0.87815008f
C20 n38 0 0.87815008f
C21 n40 0 0.87815008f
C22 n42 0 0.87815008f
C23 n44 0 0.87815008f
C24 n46 0 0.87815008f
C25 n48 0 0.87815008f
C26 n50 0 0.87815008f
C27 n52 0 0.87815008f
C28 n54 0 0.87815008f
C29 n56 0 0.87815008f
C30 n58 0 0.87815008f
C31 n60 0 0.87815008f
C32 n62 0 0.87815008f
C33 n64 0 0.87815008f
C34 n66 0 0.87815008f
C35 n68 0 0.87815008f
C36 n70 0 0.87815008f
C37 n72 0 0.87815008f
C38 n74 0 0.87815008f
C39 n76 0 0.87815008f
C40 n78 0 0.87815008f
C41 n80 0 0.87815008f
C42 n82 0 0.87815008f
C43 n84 0 0.87815008f
C44 n86 0 0.87815008f
C45 n88 0 0.87815008f
C46 n90 0 0.87815008f
C47 n92 0 0.87815008f
C48 n94 0 0.87815008f
C49 n96 0 0.87815008f
C50 n98 0 0.87815008f
C51 n100 0 0.87815008f
C52 n102 0 0.87815008f
C53 n104 0 0.87815008f
C54 n106 0 0.87815008f
C55 n108 0 0.87815008f
C56 n110 0 0.87815008f
C57 n112 0 0.87815008f
C58 n114 0 0.87815008f
C59 n116 0 0.87815008f
C60 n118 0 0.87815008f
C61 n120 0 0.87815008f
C62 n122 0 0.87815008f
C63 n124 0 0.87815008f
C64 n126 0 0.87815008f
C65 n128 0 0.87815008f
C66 n130 0 0.87815008f
C67 n132 0 0.87815008f
C68 n134 0 0.87815008f
C69 n136 0 0.87815008f
C70 n138 0 0.87815008f
C71 n140 0 0.87815008f
C72 n142 0 0.87815008f
C73 n144 0 0.87815008f
C74 n146 0 0.87815008f
C75 n148 0 0.87815008f
C76 n150 0 0.87815008f
C77 n152 0 0.87815008f
C78 n154 0 0.87815008f
C79 n156 0 0.87815008f
C80 n158 0 0.87815008f
C81 n160 0 0.87815008f
C82 n162 0 0.87815008f
C83 n164 0 0.87815008f
C84 n166 0 0.87815008f
C85 n168 0 0.87815008f
C86 n170 0 0.87815008f
C87 n172 0 0.87815008f
C88 n174 0 0.87815008f
C89 n176 0 0.87815008f
C90 n178 0 0.87815008f
C91 n180 0 0.87815008f
C92 n182 0 0.87815008f
C93 n184 0 0.87815008f
C94 n186 0 0.87815008f
C95 n188 0 0.87815008f
C96 n190 0 0.87815008f
C97 n192 0 0.87815008f
C98 n194 0 0.87815008f
C99 n196 0 0.87815008f
C100 n198 0 0.87815008f
C101 n200 0 0.43907504f
C102 n201 0 0.75876611f
C103 n202 0 0.75876611f
C104 n203 0 0.75876611f
C105 n204 0 0.75876611f
C106 n205 0 0.75876611f
C107 n206 0 0.75876611f
C108 n207 0 0.75876611f
C109 n208 0 0.75876611f
C110 n209 0 0.75876611f
C111 n210 0 0.75876611f
C112 n211 0 0.75876611f
C113 n212 0 0.75876611f
C114 n213 0 0.75876611f
C115 n214 0 0.75876611f
C116 n215 0 0.75876611f
C117 n216 0 0.75876611f
C118 n217 0 0.75876611f
C119 n218 0 0.75876611f
C120 n219 0 0.75876611f
C121 n220 0 0.75876611f
C122 n221 0 0.75876611f
C123 n222 0 0.75876611f
C124 n223 0 0.75876611f
C125 n224 0 0.75876611f
C126 n225 0 0.75876611f
C127 n226 0 0.75876611f
C128 n227 0 0.75876611f
C129 n228 0 0.75876611f
C130 n229 0 0.75876611f
C131 n230 0 0.75876611f
C132 s1_A 0 0.379383055f
C133 n231 0 0.75876611f
C134 n232 0 0.75876611f
C135 n233 0 0.75876611f
C136 n234 0 0.75876611f
C137 n235 0 0.75876611f
C138 n236 0 0.75876611f
C139 n237 0 0.75876611f
C140 n238 0 0.75876611f
C141 n239 0 0.75876611f
C142 n240 0 0.75876611f
C143 n241 0 0.75876611f
C144 n242 0 0.75876611f
C145 n243 0 0.75876611f
C146 n244 0 0.75876611f
C147 n245 0 0.75876611f
C148 n246 0 0.75876611f
C149 n247 0 0.75876611f
C150 n248 0 0.75876611f
C151 n249 0 0.75876611f
C152 n250 0 0.75876611f
C153 n251 0 0.75876611f
C154 n252 0 0.75876611f
C155 n253 0 0.75876611f
C156 n254 0 0.75876611f
C157 n255 0 0.75876611f
C158 n256 0 0.75876611f
C159 n257 0 0.75876611f
C160 n258 0 0.75876611f
C161 n259 0 0.75876611f
C162 n260 0 0.75876611f
C163 n261 0 0.75876611f
C164 n262 0 0.75876611f
C165 n263 0 0.75876611f
C166 n264 0 0.75876611f
C167 n265 0 0.75876611f
C168 n266 0 0.75876611f
C169 n267 0 0.75876611f
C170 n268 0 0.75876611f
C171 n269 0 0.75876611f
C172 n270 0 0.75876611f
C173 n271 0 0.75876611f
C174 n272 0 0.75876611f
C175 n273 0 0.75876611f
C176 n274 0 0.75876611f
C177 n275 0 0.75876611f
C178 n276 0 0.75876611f
C179 n277 0 0.75876611f
C180 n278 0 0.75876611f
C181 n279 0 0.75876611f
C182 n280 0 0.75876611f
C183 n281 0 0.75876611f
C184 n282 0 0.75876611f
C185 n283 0 0.75876611f
C186 n284 0 0.75876611f
C187 n285 0 0.75876611f
C188 n286 0 0.75876611f
C189 n287 0 0.75876611f
C190 n288 0 0.75876611f
C191 n289 0 0.75876611f
C192 n290 0 1.138149165f
C193 n291 0 0.75876611f
C194 n292 0 0.75876611f
C195 s2_A 0 0.379383055f
C196 n293 0 0.75876611f
C197 n294 0 0.75876611f
C198 n295 0 0.75876611f
C199 n296 0 0.75876611f
C200 n297 0 0.75876611f
C201 n298 0 0.75876611f
C202 n299 0 0.75876611f
C203 n300 0 0.75876611f
C204 n301 0 0.75876611f
C205 n302 0 0.75876611f
C206 n303 0 0.75876611f
C207 n304 0 0.75876611f
C208 n305 0 0.75876611f
C209 n306 0 0.75876611f
C210 n307 0 0.75876611f
C211 n308 0 0.75876611f
C212 n309 0 0.75876611f
C213 n310 0 0.75876611f
C214 n311 0 0.75876611f
C215 n312 0 0.75876611f
C216 n313 0 0.75876611f
C217 n314 0 0.75876611f
C218 n315 0 0.75876611f
C219 n316 0 0.75876611f
C220 n317 0 0.75876611f
C221 n318 0 0.75876611f
C222 n319 0 0.75876611f
C223 n320 0 0.75876611f
C224 n321 0 0.75876611f
C225 n322 0 0.75876611f
C226 n323 0 0.75876611f
C227 n324 0 0.75876611f
C228 n325 0 0.75876611f
C229 n326 0 0.75876611f
C230 n327 0 0.75876611f
C231 n328 0 0.75876611f
C232 n329 0 0.75876611f
C233 n330 0 0.75876611f
C234 n331 0 0.75876611f
C235 n332 0 0.75876611f
C236 n333 0 0.75876611f
C237 n334 0 0.75876611f
C238 n335 0 0.75876611f
C239 n336 0 0.75876611f
C240 n337 0 0.75876611f
C241 n338 0 0.75876611f
C242 n339 0 0.75876611f
C243 n340 0 0.75876611f
C244 n341 0 0.75876611f
C245 n342 0 0.75876611f
C246 n343 0 0.75876611f
C247 n344 0 0.75876611f
C248 n345 0 0.75876611f
C249 n346 0 0.75876611f
C250 n347 0 0.75876611f
C251 n348 0 0.75876611f
C252 n349 0 0.75876611f
C253 n350 0 0.75876611f
C254 n351 0 0.75876611f
C255 n352 0 0.75876611f
C256 n353 0 0.75876611f
C257 n354 0 0.75876611f
C258 n355 0 0.75876611f
C259 n356 0 0.75876611f
C260 n357 0 0.75876611f
C261 n358 0 0.75876611f
C262 n359 0 0.75876611f
C263 n360 0 0.75876611f
C264 n361 0 0.75876611f
C265 n362 0 0.75876611f
C266 n363 0 0.75876611f
C267 n364 0 0.75876611f
C268 n365 0 0.75876611f
C269 n366 0 0.75876611f
C270 n367 0 0.75876611f
C271 n368 0 0.75876611f
C272 n369 0 0.75876611f
C273 n370 0 0.75876611f
C274 n371 0 0.75876611f
C275 n372 0 0.75876611f
C276 n373 0 0.75876611f
C277 n374 0 0.75876611f
C278 n375 0 0.75876611f
C279 n376 0 0.75876611f
C280 n377 0 0.75876611f
C281 n378 0 0.75876611f
C282 n379 0 0.75876611f
C283 n380 0 0.75876611f
C284 n381 0 0.75876611f
C285 s3_A 0 0.379383055f
.ends rlc_tree
