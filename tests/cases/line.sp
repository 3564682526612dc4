* line: RC test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef
* Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um,
* pi cells of at most 10 um, values rounded to 10 significant digits.
* met1: RPERSQ 0.145 ohm/sq, CPERSQDIST 2.57784e-5 pF/um2, EDGECAPACITANCE 4.0567e-5 pF/um, WIDTH 0.14 um -> 1.035714286 ohm/um, 0.084742976 fF/um
* pin access vias left out
* 301 nodes, total R 3107.142858 ohm, total C 254.228928 fF,
* Elmore delay (ps, ideal step at drv_Y): s1_A 395
.subckt line drv_Y s1_A
* met1 3000 um, 300 cells of 10 um
R1 drv_Y n1 10.35714286 $ driver end
R2 n1 n2 10.35714286
R3 n2 n3 10.35714286
R4 n3 n4 10.35714286
R5 n4 n5 10.35714286
R6 n5 n6 10.35714286
R7 n6 n7 10.35714286
R8 n7 n8 10.35714286
R9 n8 n9 10.35714286
R10 n9 n10 10.35714286
R11 n10 n11 10.35714286
R12 n11 n12 10.35714286
R13 n12 n13 10.35714286
R14 n13 n14 10.35714286
R15 n14 n15 10.35714286
R16 n15 n16 10.35714286
R17 n16 n17 10.35714286
R18 n17 n18 10.35714286
R19 n18 n19 10.35714286
R20 n19 n20 10.35714286
R21 n20 n21 10.35714286
R22 n21 n22 10.35714286
R23 n22 n23 10.35714286
R24 n23 n24 10.35714286
R25 n24 n25 0.01035714286k
R26 n25 n26 10.35714286
R27 n26 n27 10.35714286
R28 n27 n28 10.35714286
R29 n28 n29 10.35714286
R30 n29 n30 10.35714286
R31 n30 n31 10.35714286
R32 n31 n32 10.35714286
R33 n32 n33 10.35714286
R34 n33 n34 10.35714286
R35 n34 n35 10.35714286
R36 n35 n36 10.35714286
R37 n36 n37 10.35714286
R38 n37 n38 10.35714286
R39 n38 n39 10.35714286
R40 n39 n40
+ 10.35714286
R41 n40 n41 10.35714286
R42 n41 n42 10.35714286
R43 n42 n43 10.35714286
R44 n43 n44 10.35714286
R45 n44 n45 10.35714286
R46 n45 n46 10.35714286
R47 n46 n47 10.35714286
R48 n47 n48 10.35714286
R49 n48 n49 10.35714286
R50 n49 n50 0.01035714286k
R51 n50 n51 10.35714286
R52 n51 n52 10.35714286
R53 n52 n53 10.35714286
R54 n53 n54 10.35714286
R55 n54 n55 10.35714286
R56 n55 n56 10.35714286
R57 n56 n57 10.35714286
R58 n57 n58 10.35714286
R59 n58 n59 10.35714286
R60 n59 n60 10.35714286
R61 n60 n61 10.35714286
R62 n61 n62 10.35714286
R63 n62 n63 10.35714286
R64 n63 n64 10.35714286
R65 n64 n65 10.35714286
R66 n65 n66 10.35714286
R67 n66 n67 10.35714286
R68 n67 n68 10.35714286
R69 n68 n69 10.35714286
R70 n69 n70 10.35714286
R71 n70 n71 10.35714286
R72 n71 n72 10.35714286
R73 n72 n73 10.35714286
R74 n73 n74 10.35714286
R75 n74 n75 0.01035714286k
R76 n75 n76 10.35714286
R77 n76 n77 10.35714286
R78 n77 n78 10.35714286
R79 n78 n79 10.35714286
R80 n79 n80
+ 10.35714286
R81 n80 n81 10.35714286
R82 n81 n82 10.35714286
R83 n82 n83 10.35714286
R84 n83 n84 10.35714286
R85 n84 n85 10.35714286
R86 n85 n86 10.35714286
R87 n86 n87 10.35714286
R88 n87 n88 10.35714286
R89 n88 n89 10.35714286
R90 n89 n90 10.35714286
R91 n90 n91 10.35714286
R92 n91 n92 10.35714286
R93 n92 n93 10.35714286
R94 n93 n94 10.35714286
R95 n94 n95 10.35714286
R96 n95 n96 10.35714286
R97 n96 n97 10.35714286
R98 n97 n98 10.35714286
R99 n98 n99 10.35714286
R100 n99 n100 0.01035714286k
R101 n100 n101 10.35714286
R102 n101 n102 10.35714286
R103 n102 n103 10.35714286
R104 n103 n104 10.35714286
R105 n104 n105 10.35714286
R106 n105 n106 10.35714286
R107 n106 n107 10.35714286
R108 n107 n108 10.35714286
R109 n108 n109 10.35714286
R110 n109 n110 10.35714286
R111 n110 n111 10.35714286
R112 n111 n112 10.35714286
R113 n112 n113 10.35714286
R114 n113 n114 10.35714286
R115 n114 n115 10.35714286
R116 n115 n116 10.35714286
R117 n116 n117 10.35714286
R118 n117 n118 10.35714286
R119 n118 n119 10.35714286
R120 n119 n120
+ 10.35714286
R121 n120 n121 10.35714286
R122 n121 n122 10.35714286
R123 n122 n123 10.35714286
R124 n123 n124 10.35714286
R125 n124 n125 0.01035714286k
R126 n125 n126 10.35714286
R127 n126 n127 10.35714286
R128 n127 n128 10.35714286
R129 n128 n129 10.35714286
R130 n129 n130 10.35714286
R131 n130 n131 10.35714286
R132 n131 n132 10.35714286
R133 n132 n133 10.35714286
R134 n133 n134 10.35714286
R135 n134 n135 10.35714286
R136 n135 n136 10.35714286
R137 n136 n137 10.35714286
R138 n137 n138 10.35714286
R139 n138 n139 10.35714286
R140 n139 n140 10.35714286
R141 n140 n141 10.35714286
R142 n141 n142 10.35714286
R143 n142 n143 10.35714286
R144 n143 n144 10.35714286
R145 n144 n145 10.35714286
R146 n145 n146 10.35714286
R147 n146 n147 10.35714286
R148 n147 n148 10.35714286
R149 n148 n149 10.35714286
R150 n149 n150 0.01035714286k
R151 n150 n151 10.35714286
R152 n151 n152 10.35714286
R153 n152 n153 10.35714286
R154 n153 n154 10.35714286
R155 n154 n155 10.35714286
R156 n155 n156 10.35714286
R157 n156 n157 10.35714286
R158 n157 n158 10.35714286
R159 n158 n159 10.35714286
R160 n159 n160
+ 10.35714286
R161 n160 n161 10.35714286
R162 n161 n162 10.35714286
R163 n162 n163 10.35714286
R164 n163 n164 10.35714286
R165 n164 n165 10.35714286
R166 n165 n166 10.35714286
R167 n166 n167 10.35714286
R168 n167 n168 10.35714286
R169 n168 n169 10.35714286
R170 n169 n170 10.35714286
R171 n170 n171 10.35714286
R172 n171 n172 10.35714286
R173 n172 n173 10.35714286
R174 n173 n174 10.35714286
R175 n174 n175 0.01035714286k
R176 n175 n176 10.35714286
R177 n176 n177 10.35714286
R178 n177 n178 10.35714286
R179 n178 n179 10.35714286
R180 n179 n180 10.35714286
R181 n180 n181 10.35714286
R182 n181 n182 10.35714286
R183 n182 n183 10.35714286
R184 n183 n184 10.35714286
R185 n184 n185 10.35714286
R186 n185 n186 10.35714286
R187 n186 n187 10.35714286
R188 n187 n188 10.35714286
R189 n188 n189 10.35714286
R190 n189 n190 10.35714286
R191 n190 n191 10.35714286
R192 n191 n192 10.35714286
R193 n192 n193 10.35714286
R194 n193 n194 10.35714286
R195 n194 n195 10.35714286
R196 n195 n196 10.35714286
R197 n196 n197 10.35714286
R198 n197 n198 10.35714286
R199 n198 n199 10.35714286
R200 n199 n200
+ 0.01035714286k
R201 n200 n201 10.35714286
R202 n201 n202 10.35714286
R203 n202 n203 10.35714286
R204 n203 n204 10.35714286
R205 n204 n205 10.35714286
R206 n205 n206 10.35714286
R207 n206 n207 10.35714286
R208 n207 n208 10.35714286
R209 n208 n209 10.35714286
R210 n209 n210 10.35714286
R211 n210 n211 10.35714286
R212 n211 n212 10.35714286
R213 n212 n213 10.35714286
R214 n213 n214 10.35714286
R215 n214 n215 10.35714286
R216 n215 n216 10.35714286
R217 n216 n217 10.35714286
R218 n217 n218 10.35714286
R219 n218 n219 10.35714286
R220 n219 n220 10.35714286
R221 n220 n221 10.35714286
R222 n221 n222 10.35714286
R223 n222 n223 10.35714286
R224 n223 n224 10.35714286
R225 n224 n225 0.01035714286k
R226 n225 n226 10.35714286
R227 n226 n227 10.35714286
R228 n227 n228 10.35714286
R229 n228 n229 10.35714286
R230 n229 n230 10.35714286
R231 n230 n231 10.35714286
R232 n231 n232 10.35714286
R233 n232 n233 10.35714286
R234 n233 n234 10.35714286
R235 n234 n235 10.35714286
R236 n235 n236 10.35714286
R237 n236 n237 10.35714286
R238 n237 n238 10.35714286
R239 n238 n239 10.35714286
R240 n239 n240
+ 10.35714286
R241 n240 n241 10.35714286
R242 n241 n242 10.35714286
R243 n242 n243 10.35714286
R244 n243 n244 10.35714286
R245 n244 n245 10.35714286
R246 n245 n246 10.35714286
R247 n246 n247 10.35714286
R248 n247 n248 10.35714286
R249 n248 n249 10.35714286
R250 n249 n250 0.01035714286k
R251 n250 n251 10.35714286
R252 n251 n252 10.35714286
R253 n252 n253 10.35714286
R254 n253 n254 10.35714286
R255 n254 n255 10.35714286
R256 n255 n256 10.35714286
R257 n256 n257 10.35714286
R258 n257 n258 10.35714286
R259 n258 n259 10.35714286
R260 n259 n260 10.35714286
R261 n260 n261 10.35714286
R262 n261 n262 10.35714286
R263 n262 n263 10.35714286
R264 n263 n264 10.35714286
R265 n264 n265 10.35714286
R266 n265 n266 10.35714286
R267 n266 n267 10.35714286
R268 n267 n268 10.35714286
R269 n268 n269 10.35714286
R270 n269 n270 10.35714286
R271 n270 n271 10.35714286
R272 n271 n272 10.35714286
R273 n272 n273 10.35714286
R274 n273 n274 10.35714286
R275 n274 n275 0.01035714286k
R276 n275 n276 10.35714286
R277 n276 n277 10.35714286
R278 n277 n278 10.35714286
R279 n278 n279 10.35714286
R280 n279 n280
+ 10.35714286
R281 n280 n281 10.35714286
R282 n281 n282 10.35714286
R283 n282 n283 10.35714286
R284 n283 n284 10.35714286
R285 n284 n285 10.35714286
R286 n285 n286 10.35714286
R287 n286 n287 10.35714286
R288 n287 n288 10.35714286
R289 n288 n289 10.35714286
R290 n289 n290 10.35714286
R291 n290 n291 10.35714286
R292 n291 n292 10.35714286
R293 n292 n293 10.35714286
R294 n293 n294 10.35714286
R295 n294 n295 10.35714286
R296 n295 n296 10.35714286
R297 n296 n297 10.35714286
R298 n297 n298 10.35714286
R299 n298 n299 10.35714286
R300 n299 s1_A 0.01035714286k
* node capacitance to ground: the pi halves of the adjacent cells
C1 drv_Y 0 0.42371488f
C2 n1
+ 0 0.84742976f
C3 n2 0 0.84742976f
C4 n3 0 0.84742976f
C5 n4 0 0.84742976f
C6 n5 0 0.84742976f
C7 n6 0 0.84742976f
C8 n7 0 0.84742976f
C9 n8 0 0.84742976f
C10 n9 0 0.84742976f
C11 n10 0 0.84742976f
C12 n11 0 0.84742976f
C13 n12 0 0.84742976f
C14 n13 0 0.84742976f
C15 n14 0 0.84742976f
C16 n15 0 0.84742976f
C17 n16 0 0.84742976f
C18 n17 0 0.84742976f
C19 n18 0 0.84742976f
C20 n19 0 0.84742976f
C21 n20 0 0.84742976f
C22 n21 0 0.84742976f
C23 n22 0 0.84742976f
C24 n23 0 0.84742976f
C25 n24 0 0.84742976f
C26 n25 0 0.84742976f
C27 n26 0 0.84742976f
C28 n27 0 0.84742976f
C29 n28 0 0.84742976f
C30 n29 0 0.84742976f
C31 n30 0 0.84742976f
C32 n31 0 0.84742976f
C33 n32 0 0.84742976f
C34 n33 0 0.84742976f
C35 n34 0 0.84742976f
C36 n35 0 0.84742976f
C37 n36 0 0.84742976f
C38 n37 0 0.84742976f
C39 n38 0 0.84742976f
C40 n39 0 0.84742976f
C41 n40 0 0.84742976f
C42 n41 0 0.84742976f
C43 n42 0 0.84742976f
C44 n43 0 0.84742976f
C45 n44 0 0.84742976f
C46 n45 0 0.84742976f
C47 n46 0 0.84742976f
C48 n47 0 0.84742976f
C49 n48 0 0.84742976f
C50 n49 0 0.84742976f
C51 n50 0 0.84742976f
C52 n51 0 0.84742976f
C53 n52 0 0.84742976f
C54 n53 0 0.84742976f
C55 n54 0 0.84742976f
C56 n55 0 0.84742976f
C57 n56 0 0.84742976f
C58 n57 0 0.84742976f
C59 n58 0 0.84742976f
C60 n59 0 0.84742976f
C61 n60 0 0.84742976f
C62 n61 0 0.84742976f
C63 n62 0 0.84742976f
C64 n63 0 0.84742976f
C65 n64 0 0.84742976f
C66 n65 0 0.84742976f
C67 n66 0 0.84742976f
C68 n67 0 0.84742976f
C69 n68 0 0.84742976f
C70 n69 0 0.84742976f
C71 n70 0 0.84742976f
C72 n71 0 0.84742976f
C73 n72 0 0.84742976f
C74 n73 0 0.84742976f
C75 n74 0 0.84742976f
C76 n75 0 0.84742976f
C77 n76 0 0.84742976f
C78 n77 0 0.84742976f
C79 n78 0 0.84742976f
C80 n79 0 0.84742976f
C81 n80 0 0.84742976f
C82 n81 0 0.84742976f
C83 n82 0 0.84742976f
C84 n83 0 0.84742976f
C85 n84 0 0.84742976f
C86 n85 0 0.84742976f
C87 n86 0 0.84742976f
C88 n87 0 0.84742976f
C89 n88 0 0.84742976f
C90 n89 0 0.84742976f
C91 n90 0 0.84742976f
C92 n91 0 0.84742976f
C93 n92 0 0.84742976f
C94 n93 0 0.84742976f
C95 n94 0 0.84742976f
C96 n95 0 0.84742976f
C97 n96 0 0.84742976f
C98 n97 0 0.84742976f
C99 n98 0 0.84742976f
C100 n99 0 0.84742976f
C101 n100 0 0.84742976f
C102 n101 0 0.84742976f
C103 n102 0 0.84742976f
C104 n103 0 0.84742976f
C105 n104 0 0.84742976f
C106 n105 0 0.84742976f
C107 n106 0 0.84742976f
C108 n107 0 0.84742976f
C109 n108 0 0.84742976f
C110 n109 0 0.84742976f
C111 n110 0 0.84742976f
C112 n111 0 0.84742976f
C113 n112 0 0.84742976f
C114 n113 0 0.84742976f
C115 n114 0 0.84742976f
C116 n115 0 0.84742976f
C117 n116 0 0.84742976f
C118 n117 0 0.84742976f
C119 n118 0 0.84742976f
C120 n119 0 0.84742976f
C121 n120 0 0.84742976f
C122 n121 0 0.84742976f
C123 n122 0 0.84742976f
C124 n123 0 0.84742976f
C125 n124 0 0.84742976f
C126 n125 0 0.84742976f
C127 n126 0 0.84742976f
C128 n127 0 0.84742976f
C129 n128 0 0.84742976f
C130 n129 0 0.84742976f
C131 n130 0 0.84742976f
C132 n131 0 0.84742976f
C133 n132 0 0.84742976f
C134 n133 0 0.84742976f
C135 n134 0 0.84742976f
C136 n135 0 0.84742976f
C137 n136 0 0.84742976f
C138 n137 0 0.84742976f
C139 n138 0 0.84742976f
C140 n139 0 0.84742976f
C141 n140 0 0.84742976f
C142 n141 0 0.84742976f
C143 n142 0 0.84742976f
C144 n143 0 0.84742976f
C145 n144 0 0.84742976f
C146 n145 0 0.84742976f
C147 n146 0 0.84742976f
C148 n147 0 0.84742976f
C149 n148 0 0.84742976f
C150 n149 0 0.84742976f
C151 n150 0 0.84742976f
C152 n151 0 0.84742976f
C153 n152 0 0.84742976f
C154 n153 0 0.84742976f
C155 n154 0 0.84742976f
C156 n155 0 0.84742976f
C157 n156 0 0.84742976f
C158 n157 0 0.84742976f
C159 n158 0 0.84742976f
C160 n159 0 0.84742976f
C161 n160 0 0.84742976f
C162 n161 0 0.84742976f
C163 n162 0 0.84742976f
C164 n163 0 0.84742976f
C165 n164 0 0.84742976f
C166 n165 0 0.84742976f
C167 n166 0 0.84742976f
C168 n167 0 0.84742976f
C169 n168 0 0.84742976f
C170 n169 0 0.84742976f
C171 n170 0 0.84742976f
C172 n171 0 0.84742976f
C173 n172 0 0.84742976f
C174 n173 0 0.84742976f
C175 n174 0 0.84742976f
C176 n175 0 0.84742976f
C177 n176 0 0.84742976f
C178 n177 0 0.84742976f
C179 n178 0 0.84742976f
C180 n179 0 0.84742976f
C181 n180 0 0.84742976f
C182 n181 0 0.84742976f
C183 n182 0 0.84742976f
C184 n183 0 0.84742976f
C185 n184 0 0.84742976f
C186 n185 0 0.84742976f
C187 n186 0 0.84742976f
C188 n187 0 0.84742976f
C189 n188 0 0.84742976f
C190 n189 0 0.84742976f
C191 n190 0 0.84742976f
C192 n191 0 0.84742976f
C193 n192 0 0.84742976f
C194 n193 0 0.84742976f
C195 n194 0 0.84742976f
C196 n195 0 0.84742976f
C197 n196 0 0.84742976f
C198 n197 0 0.84742976f
C199 n198 0 0.84742976f
C200 n199 0 0.84742976f
C201 n200 0 0.84742976f
C202 n201 0 0.84742976f
C203 n202 0 0.84742976f
C204 n203 0 0.84742976f
C205 n204 0 0.84742976f
C206 n205 0 0.84742976f
C207 n206 0 0.84742976f
C208 n207 0 0.84742976f
C209 n208 0 0.84742976f
C210 n209 0 0.84742976f
C211 n210 0 0.84742976f
C212 n211 0 0.84742976f
C213 n212 0 0.84742976f
C214 n213 0 0.84742976f
C215 n214 0 0.84742976f
C216 n215 0 0.84742976f
C217 n216 0 0.84742976f
C218 n217 0 0.84742976f
C219 n218 0 0.84742976f
C220 n219 0 0.84742976f
C221 n220 0 0.84742976f
C222 n221 0 0.84742976f
C223 n222 0 0.84742976f
C224 n223 0 0.84742976f
C225 n224 0 0.84742976f
C226 n225 0 0.84742976f
C227 n226 0 0.84742976f
C228 n227 0 0.84742976f
C229 n228 0 0.84742976f
C230 n229 0 0.84742976f
C231 n230 0 0.84742976f
C232 n231 0 0.84742976f
C233 n232 0 0.84742976f
C234 n233 0 0.84742976f
C235 n234 0 0.84742976f
C236 n235 0 0.84742976f
C237 n236 0 0.84742976f
C238 n237 0 0.84742976f
C239 n238 0 0.84742976f
C240 n239 0 0.84742976f
C241 n240 0 0.84742976f
C242 n241 0 0.84742976f
C243 n242 0 0.84742976f
C244 n243 0 0.84742976f
C245 n244 0 0.84742976f
C246 n245 0 0.84742976f
C247 n246 0 0.84742976f
C248 n247 0 0.84742976f
C249 n248 0 0.84742976f
C250 n249 0 0.84742976f
C251 n250 0 0.84742976f
C252 n251 0 0.84742976f
C253 n252 0 0.84742976f
C254 n253 0 0.84742976f
C255 n254 0 0.84742976f
C256 n255 0 0.84742976f
C257 n256 0 0.84742976f
C258 n257 0 0.84742976f
C259 n258 0 0.84742976f
C260 n259 0 0.84742976f
C261 n260 0 0.84742976f
C262 n261 0 0.84742976f
C263 n262 0 0.84742976f
C264 n263 0 0.84742976f
C265 n264 0 0.84742976f
C266 n265 0 0.84742976f
C267 n266 0 0.84742976f
C268 n267 0 0.84742976f
C269 n268 0 0.84742976f
C270 n269 0 0.84742976f
C271 n270 0 0.84742976f
C272 n271 0 0.84742976f
C273 n272 0 0.84742976f
C274 n273 0 0.84742976f
C275 n274 0 0.84742976f
C276 n275 0 0.84742976f
C277 n276 0 0.84742976f
C278 n277 0 0.84742976f
C279 n278 0 0.84742976f
C280 n279 0 0.84742976f
C281 n280 0 0.84742976f
C282 n281 0 0.84742976f
C283 n282 0 0.84742976f
C284 n283 0 0.84742976f
C285 n284 0 0.84742976f
C286 n285 0 0.84742976f
C287 n286 0 0.84742976f
C288 n287 0 0.84742976f
C289 n288 0 0.84742976f
C290 n289 0 0.84742976f
C291 n290 0 0.84742976f
C292 n291 0 0.84742976f
C293 n292 0 0.84742976f
C294 n293 0 0.84742976f
C295 n294 0 0.84742976f
C296 n295 0 0.84742976f
C297 n296 0 0.84742976f
C298 n297 0 0.84742976f
C299 n298 0 0.84742976f
C300 n299 0 0.84742976f
C301 s1_A 0 0.42371488f
.ends line
