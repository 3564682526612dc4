* mesh: RC test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl).
* Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand).
* A 25 x 6 mesh of met1 (horizontal) and met2 (vertical) straps at 20 um, one via cut at each
* crossing, driven at a corner: a net with loops and three sinks at clearly different delays.
* corner ss_n40C_1v44, tech LEF (relative to PDK_ROOT) sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef
* Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um in pi cells,
* values rounded to 10 significant digits.
* met1: RPERSQ 0.145 ohm/sq, CPERSQDIST 2.57784e-5 pF/um2, EDGECAPACITANCE 4.0567e-5 pF/um, WIDTH 0.14 um -> 1.035714286 ohm/um, 0.084742976 fF/um
* met2: RPERSQ 0.145 ohm/sq, CPERSQDIST 1.69423e-5 pF/um2, EDGECAPACITANCE 3.7759e-5 pF/um, WIDTH 0.14 um -> 1.035714286 ohm/um, 0.077889922 fF/um
* layer change through one via cut: tech LEF RESISTANCE 15.0 ohm
* pin access vias left out
* 569 nodes, total R 7822.142859 ohm, total C 438.7845759 fF,
* Elmore delay (ps, ideal step at drv_Y): s1_A 10.39, s2_A 18.49, s3_A 26.65
.subckt mesh drv_Y s1_A s2_A s3_A
* via via (met1-met2): one cut, tech LEF RESISTANCE
R1 drv_Y n1 15 ; one cut
* met1 20 um, 2 cells of 10 um
R2 drv_Y n2 10.35714286
R3 n2 n3 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R4 n3 n4 15 ; one cut
* met1 20 um, 2 cells of 10 um
R5 n3 n5 10.35714286
R6 n5 n6 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R7 n6 n7 15 ; one cut
* met1 20 um, 2 cells of 10 um
R8 n6 n8 10.35714286
R9 n8 n9 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R10 n9 n10 15 ; one cut
* met1 20 um, 2 cells of 10 um
R11 n9 n11 10.35714286
R12 n11 n12 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R13 n12 n13 15 ; one cut
* met1 20 um, 2 cells of 10 um
R14 n12 n14 10.35714286
R15 n14 n15 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R16 n15 n16 15 ; one cut
* met1 20 um, 2 cells of 10 um
R17 n15 n17 10.35714286
R18 n17 n18 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R19 n18 n19 15 ; one cut
* met1 20 um, 2 cells of 10 um
R20 n18 n20 10.35714286
R21 n20 n21 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R22 n21 n22 15 ; one cut
* met1 20 um, 2 cells of 10 um
R23 n21 n23 10.35714286
R24 n23 n24 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R25 n24 n25 0.015k ; one cut
* met1 20 um, 2 cells of 10 um
R26 n24 n26 10.35714286
R27 n26 n27 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R28 n27 n28 15 ; one cut
* met1 20 um, 2 cells of 10 um
R29 n27 n29 10.35714286
R30 n29 n30 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R31 n30 n31 15 ; one cut
* met1 20 um, 2 cells of 10 um
R32 n30 n32 10.35714286
R33 n32 n33 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R34 n33 n34 15 ; one cut
* met1 20 um, 2 cells of 10 um
R35 n33 n35 10.35714286
R36 n35 n36 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R37 n36 n37 15 ; one cut
* met1 20 um, 2 cells of 10 um
R38 n36 n38 10.35714286
R39 n38 n39 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R40 n39 n40
+ 15
* met1 20 um, 2 cells of 10 um
R41 n39 n41 10.35714286
R42 n41 n42 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R43 n42 n43 15 ; one cut
* met1 20 um, 2 cells of 10 um
R44 n42 n44 10.35714286
R45 n44 n45 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R46 n45 n46 15 ; one cut
* met1 20 um, 2 cells of 10 um
R47 n45 n47 10.35714286
R48 n47 n48 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R49 n48 n49 15 ; one cut
* met1 20 um, 2 cells of 10 um
R50 n48 n50 0.01035714286k
R51 n50 n51 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R52 n51 n52 15 ; one cut
* met1 20 um, 2 cells of 10 um
R53 n51 n53 10.35714286
R54 n53 n54 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R55 n54 n55 15 ; one cut
* met1 20 um, 2 cells of 10 um
R56 n54 n56 10.35714286
R57 n56 n57 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R58 n57 n58 15 ; one cut
* met1 20 um, 2 cells of 10 um
R59 n57 n59 10.35714286
R60 n59 n60 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R61 n60 n61 15 ; one cut
* met1 20 um, 2 cells of 10 um
R62 n60 n62 10.35714286
R63 n62 n63 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R64 n63 n64 15 ; one cut
* met1 20 um, 2 cells of 10 um
R65 n63 n65 10.35714286
R66 n65 n66 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R67 n66 n67 15 ; one cut
* met1 20 um, 2 cells of 10 um
R68 n66 n68 10.35714286
R69 n68 n69 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R70 n69 n70 15 ; one cut
* met1 20 um, 2 cells of 10 um
R71 n69 n71 10.35714286
R72 n71 n72 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R73 n72 n73 15 ; one cut
* met2 20 um, 2 cells of 10 um
R74 n1 n74 10.35714286
R75 n74 n75 0.01035714286k
* via via (met2-met1): one cut, tech LEF RESISTANCE
R76 n75 n76 15 ; one cut
* met1 20 um, 2 cells of 10 um
R77 n76 n77 10.35714286
R78 n77 n78 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R79 n78 n79 15 ; one cut
* met2 20 um, 2 cells of 10 um
R80 n4 n80
+ 10.35714286
R81 n80 n79 10.35714286
* met1 20 um, 2 cells of 10 um
R82 n78 n81 10.35714286
R83 n81 s1_A 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R84 s1_A n82 15 ; one cut
* met2 20 um, 2 cells of 10 um
R85 n7 n83 10.35714286
R86 n83 n82 10.35714286
* met1 20 um, 2 cells of 10 um
R87 s1_A n84 10.35714286
R88 n84 n85 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R89 n85 n86 15 ; one cut
* met2 20 um, 2 cells of 10 um
R90 n10 n87 10.35714286
R91 n87 n86 10.35714286
* met1 20 um, 2 cells of 10 um
R92 n85 n88 10.35714286
R93 n88 n89 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R94 n89 n90 15 ; one cut
* met2 20 um, 2 cells of 10 um
R95 n13 n91 10.35714286
R96 n91 n90 10.35714286
* met1 20 um, 2 cells of 10 um
R97 n89 n92 10.35714286
R98 n92 n93 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R99 n93 n94 15 ; one cut
* met2 20 um, 2 cells of 10 um
R100 n16 n95 0.01035714286k
R101 n95 n94 10.35714286
* met1 20 um, 2 cells of 10 um
R102 n93 n96 10.35714286
R103 n96 n97 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R104 n97 n98 15 ; one cut
* met2 20 um, 2 cells of 10 um
R105 n19 n99 10.35714286
R106 n99 n98 10.35714286
* met1 20 um, 2 cells of 10 um
R107 n97 n100 10.35714286
R108 n100 n101 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R109 n101 n102 15 ; one cut
* met2 20 um, 2 cells of 10 um
R110 n22 n103 10.35714286
R111 n103 n102 10.35714286
* met1 20 um, 2 cells of 10 um
R112 n101 n104 10.35714286
R113 n104 n105 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R114 n105 n106 15 ; one cut
* met2 20 um, 2 cells of 10 um
R115 n25 n107 10.35714286
R116 n107 n106 10.35714286
* met1 20 um, 2 cells of 10 um
R117 n105 n108 10.35714286
R118 n108 n109 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R119 n109 n110 15 ; one cut
* met2 20 um, 2 cells of 10 um
R120 n28 n111
+ 10.35714286
R121 n111 n110 10.35714286
* met1 20 um, 2 cells of 10 um
R122 n109 n112 10.35714286
R123 n112 n113 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R124 n113 n114 15 ; one cut
* met2 20 um, 2 cells of 10 um
R125 n31 n115 0.01035714286k
R126 n115 n114 10.35714286
* met1 20 um, 2 cells of 10 um
R127 n113 n116 10.35714286
R128 n116 n117 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R129 n117 n118 15 ; one cut
* met2 20 um, 2 cells of 10 um
R130 n34 n119 10.35714286
R131 n119 n118 10.35714286
* met1 20 um, 2 cells of 10 um
R132 n117 n120 10.35714286
R133 n120 n121 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R134 n121 n122 15 ; one cut
* met2 20 um, 2 cells of 10 um
R135 n37 n123 10.35714286
R136 n123 n122 10.35714286
* met1 20 um, 2 cells of 10 um
R137 n121 n124 10.35714286
R138 n124 n125 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R139 n125 n126 15 ; one cut
* met2 20 um, 2 cells of 10 um
R140 n40 n127 10.35714286
R141 n127 n126 10.35714286
* met1 20 um, 2 cells of 10 um
R142 n125 n128 10.35714286
R143 n128 n129 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R144 n129 n130 15 ; one cut
* met2 20 um, 2 cells of 10 um
R145 n43 n131 10.35714286
R146 n131 n130 10.35714286
* met1 20 um, 2 cells of 10 um
R147 n129 n132 10.35714286
R148 n132 n133 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R149 n133 n134 15 ; one cut
* met2 20 um, 2 cells of 10 um
R150 n46 n135 0.01035714286k
R151 n135 n134 10.35714286
* met1 20 um, 2 cells of 10 um
R152 n133 n136 10.35714286
R153 n136 n137 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R154 n137 n138 15 ; one cut
* met2 20 um, 2 cells of 10 um
R155 n49 n139 10.35714286
R156 n139 n138 10.35714286
* met1 20 um, 2 cells of 10 um
R157 n137 n140 10.35714286
R158 n140 n141 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R159 n141 n142 15 ; one cut
* met2 20 um, 2 cells of 10 um
R160 n52 n143
+ 10.35714286
R161 n143 n142 10.35714286
* met1 20 um, 2 cells of 10 um
R162 n141 n144 10.35714286
R163 n144 n145 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R164 n145 n146 15 ; one cut
* met2 20 um, 2 cells of 10 um
R165 n55 n147 10.35714286
R166 n147 n146 10.35714286
* met1 20 um, 2 cells of 10 um
R167 n145 n148 10.35714286
R168 n148 n149 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R169 n149 n150 15 ; one cut
* met2 20 um, 2 cells of 10 um
R170 n58 n151 10.35714286
R171 n151 n150 10.35714286
* met1 20 um, 2 cells of 10 um
R172 n149 n152 10.35714286
R173 n152 n153 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R174 n153 n154 15 ; one cut
* met2 20 um, 2 cells of 10 um
R175 n61 n155 0.01035714286k
R176 n155 n154 10.35714286
* met1 20 um, 2 cells of 10 um
R177 n153 n156 10.35714286
R178 n156 n157 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R179 n157 n158 15 ; one cut
* met2 20 um, 2 cells of 10 um
R180 n64 n159 10.35714286
R181 n159 n158 10.35714286
* met1 20 um, 2 cells of 10 um
R182 n157 n160 10.35714286
R183 n160 n161 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R184 n161 n162 15 ; one cut
* met2 20 um, 2 cells of 10 um
R185 n67 n163 10.35714286
R186 n163 n162 10.35714286
* met1 20 um, 2 cells of 10 um
R187 n161 n164 10.35714286
R188 n164 n165 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R189 n165 n166 15 ; one cut
* met2 20 um, 2 cells of 10 um
R190 n70 n167 10.35714286
R191 n167 n166 10.35714286
* met1 20 um, 2 cells of 10 um
R192 n165 n168 10.35714286
R193 n168 n169 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R194 n169 n170 15 ; one cut
* met2 20 um, 2 cells of 10 um
R195 n73 n171 10.35714286
R196 n171 n170 10.35714286
* met2 20 um, 2 cells of 10 um
R197 n75 n172 10.35714286
R198 n172 n173 10.35714286
* via via (met2-met1): one cut, tech LEF RESISTANCE
R199 n173 n174 15 ; one cut
* met1 20 um, 2 cells of 10 um
R200 n174 n175
+ 0.01035714286k
R201 n175 n176 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R202 n176 n177 15 ; one cut
* met2 20 um, 2 cells of 10 um
R203 n79 n178 10.35714286
R204 n178 n177 10.35714286
* met1 20 um, 2 cells of 10 um
R205 n176 n179 10.35714286
R206 n179 n180 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R207 n180 n181 15 ; one cut
* met2 20 um, 2 cells of 10 um
R208 n82 n182 10.35714286
R209 n182 n181 10.35714286
* met1 20 um, 2 cells of 10 um
R210 n180 n183 10.35714286
R211 n183 n184 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R212 n184 n185 15 ; one cut
* met2 20 um, 2 cells of 10 um
R213 n86 n186 10.35714286
R214 n186 n185 10.35714286
* met1 20 um, 2 cells of 10 um
R215 n184 n187 10.35714286
R216 n187 n188 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R217 n188 n189 15 ; one cut
* met2 20 um, 2 cells of 10 um
R218 n90 n190 10.35714286
R219 n190 n189 10.35714286
* met1 20 um, 2 cells of 10 um
R220 n188 n191 10.35714286
R221 n191 n192 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R222 n192 n193 15 ; one cut
* met2 20 um, 2 cells of 10 um
R223 n94 n194 10.35714286
R224 n194 n193 10.35714286
* met1 20 um, 2 cells of 10 um
R225 n192 n195 0.01035714286k
R226 n195 n196 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R227 n196 n197 15 ; one cut
* met2 20 um, 2 cells of 10 um
R228 n98 n198 10.35714286
R229 n198 n197 10.35714286
* met1 20 um, 2 cells of 10 um
R230 n196 n199 10.35714286
R231 n199 n200 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R232 n200 n201 15 ; one cut
* met2 20 um, 2 cells of 10 um
R233 n102 n202 10.35714286
R234 n202 n201 10.35714286
* met1 20 um, 2 cells of 10 um
R235 n200 n203 10.35714286
R236 n203 s2_A 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R237 s2_A n204 15 ; one cut
* met2 20 um, 2 cells of 10 um
R238 n106 n205 10.35714286
R239 n205 n204 10.35714286
* met1 20 um, 2 cells of 10 um
R240 s2_A n206
+ 10.35714286
R241 n206 n207 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R242 n207 n208 15 ; one cut
* met2 20 um, 2 cells of 10 um
R243 n110 n209 10.35714286
R244 n209 n208 10.35714286
* met1 20 um, 2 cells of 10 um
R245 n207 n210 10.35714286
R246 n210 n211 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R247 n211 n212 15 ; one cut
* met2 20 um, 2 cells of 10 um
R248 n114 n213 10.35714286
R249 n213 n212 10.35714286
* met1 20 um, 2 cells of 10 um
R250 n211 n214 0.01035714286k
R251 n214 n215 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R252 n215 n216 15 ; one cut
* met2 20 um, 2 cells of 10 um
R253 n118 n217 10.35714286
R254 n217 n216 10.35714286
* met1 20 um, 2 cells of 10 um
R255 n215 n218 10.35714286
R256 n218 n219 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R257 n219 n220 15 ; one cut
* met2 20 um, 2 cells of 10 um
R258 n122 n221 10.35714286
R259 n221 n220 10.35714286
* met1 20 um, 2 cells of 10 um
R260 n219 n222 10.35714286
R261 n222 n223 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R262 n223 n224 15 ; one cut
* met2 20 um, 2 cells of 10 um
R263 n126 n225 10.35714286
R264 n225 n224 10.35714286
* met1 20 um, 2 cells of 10 um
R265 n223 n226 10.35714286
R266 n226 n227 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R267 n227 n228 15 ; one cut
* met2 20 um, 2 cells of 10 um
R268 n130 n229 10.35714286
R269 n229 n228 10.35714286
* met1 20 um, 2 cells of 10 um
R270 n227 n230 10.35714286
R271 n230 n231 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R272 n231 n232 15 ; one cut
* met2 20 um, 2 cells of 10 um
R273 n134 n233 10.35714286
R274 n233 n232 10.35714286
* met1 20 um, 2 cells of 10 um
R275 n231 n234 0.01035714286k
R276 n234 n235 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R277 n235 n236 15 ; one cut
* met2 20 um, 2 cells of 10 um
R278 n138 n237 10.35714286
R279 n237 n236 10.35714286
* met1 20 um, 2 cells of 10 um
R280 n235 n238
+ 10.35714286
R281 n238 n239 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R282 n239 n240 15 ; one cut
* met2 20 um, 2 cells of 10 um
R283 n142 n241 10.35714286
R284 n241 n240 10.35714286
* met1 20 um, 2 cells of 10 um
R285 n239 n242 10.35714286
R286 n242 n243 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R287 n243 n244 15 ; one cut
* met2 20 um, 2 cells of 10 um
R288 n146 n245 10.35714286
R289 n245 n244 10.35714286
* met1 20 um, 2 cells of 10 um
R290 n243 n246 10.35714286
R291 n246 n247 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R292 n247 n248 15 ; one cut
* met2 20 um, 2 cells of 10 um
R293 n150 n249 10.35714286
R294 n249 n248 10.35714286
* met1 20 um, 2 cells of 10 um
R295 n247 n250 10.35714286
R296 n250 n251 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R297 n251 n252 15 ; one cut
* met2 20 um, 2 cells of 10 um
R298 n154 n253 10.35714286
R299 n253 n252 10.35714286
* met1 20 um, 2 cells of 10 um
R300 n251 n254 0.01035714286k
R301 n254 n255 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R302 n255 n256 15 ; one cut
* met2 20 um, 2 cells of 10 um
R303 n158 n257 10.35714286
R304 n257 n256 10.35714286
* met1 20 um, 2 cells of 10 um
R305 n255 n258 10.35714286
R306 n258 n259 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R307 n259 n260 15 ; one cut
* met2 20 um, 2 cells of 10 um
R308 n162 n261 10.35714286
R309 n261 n260 10.35714286
* met1 20 um, 2 cells of 10 um
R310 n259 n262 10.35714286
R311 n262 n263 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R312 n263 n264 15 ; one cut
* met2 20 um, 2 cells of 10 um
R313 n166 n265 10.35714286
R314 n265 n264 10.35714286
* met1 20 um, 2 cells of 10 um
R315 n263 n266 10.35714286
R316 n266 n267 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R317 n267 n268 15 ; one cut
* met2 20 um, 2 cells of 10 um
R318 n170 n269 10.35714286
R319 n269 n268 10.35714286
* met2 20 um, 2 cells of 10 um
R320 n173 n270
+ 10.35714286
R321 n270 n271 10.35714286
* via via (met2-met1): one cut, tech LEF RESISTANCE
R322 n271 n272 15 ; one cut
* met1 20 um, 2 cells of 10 um
R323 n272 n273 10.35714286
R324 n273 n274 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R325 n274 n275 0.015k ; one cut
* met2 20 um, 2 cells of 10 um
R326 n177 n276 10.35714286
R327 n276 n275 10.35714286
* met1 20 um, 2 cells of 10 um
R328 n274 n277 10.35714286
R329 n277 n278 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R330 n278 n279 15 ; one cut
* met2 20 um, 2 cells of 10 um
R331 n181 n280 10.35714286
R332 n280 n279 10.35714286
* met1 20 um, 2 cells of 10 um
R333 n278 n281 10.35714286
R334 n281 n282 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R335 n282 n283 15 ; one cut
* met2 20 um, 2 cells of 10 um
R336 n185 n284 10.35714286
R337 n284 n283 10.35714286
* met1 20 um, 2 cells of 10 um
R338 n282 n285 10.35714286
R339 n285 n286 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R340 n286 n287 15 ; one cut
* met2 20 um, 2 cells of 10 um
R341 n189 n288 10.35714286
R342 n288 n287 10.35714286
* met1 20 um, 2 cells of 10 um
R343 n286 n289 10.35714286
R344 n289 n290 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R345 n290 n291 15 ; one cut
* met2 20 um, 2 cells of 10 um
R346 n193 n292 10.35714286
R347 n292 n291 10.35714286
* met1 20 um, 2 cells of 10 um
R348 n290 n293 10.35714286
R349 n293 n294 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R350 n294 n295 0.015k ; one cut
* met2 20 um, 2 cells of 10 um
R351 n197 n296 10.35714286
R352 n296 n295 10.35714286
* met1 20 um, 2 cells of 10 um
R353 n294 n297 10.35714286
R354 n297 n298 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R355 n298 n299 15 ; one cut
* met2 20 um, 2 cells of 10 um
R356 n201 n300 10.35714286
R357 n300 n299 10.35714286
* met1 20 um, 2 cells of 10 um
R358 n298 n301 10.35714286
R359 n301 n302 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R360 n302 n303
+ 15
* met2 20 um, 2 cells of 10 um
R361 n204 n304 10.35714286
R362 n304 n303 10.35714286
* met1 20 um, 2 cells of 10 um
R363 n302 n305 10.35714286
R364 n305 n306 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R365 n306 n307 15 ; one cut
* met2 20 um, 2 cells of 10 um
R366 n208 n308 10.35714286
R367 n308 n307 10.35714286
* met1 20 um, 2 cells of 10 um
R368 n306 n309 10.35714286
R369 n309 n310 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R370 n310 n311 15 ; one cut
* met2 20 um, 2 cells of 10 um
R371 n212 n312 10.35714286
R372 n312 n311 10.35714286
* met1 20 um, 2 cells of 10 um
R373 n310 n313 10.35714286
R374 n313 n314 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R375 n314 n315 0.015k ; one cut
* met2 20 um, 2 cells of 10 um
R376 n216 n316 10.35714286
R377 n316 n315 10.35714286
* met1 20 um, 2 cells of 10 um
R378 n314 n317 10.35714286
R379 n317 n318 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R380 n318 n319 15 ; one cut
* met2 20 um, 2 cells of 10 um
R381 n220 n320 10.35714286
R382 n320 n319 10.35714286
* met1 20 um, 2 cells of 10 um
R383 n318 n321 10.35714286
R384 n321 n322 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R385 n322 n323 15 ; one cut
* met2 20 um, 2 cells of 10 um
R386 n224 n324 10.35714286
R387 n324 n323 10.35714286
* met1 20 um, 2 cells of 10 um
R388 n322 n325 10.35714286
R389 n325 n326 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R390 n326 n327 15 ; one cut
* met2 20 um, 2 cells of 10 um
R391 n228 n328 10.35714286
R392 n328 n327 10.35714286
* met1 20 um, 2 cells of 10 um
R393 n326 n329 10.35714286
R394 n329 n330 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R395 n330 n331 15 ; one cut
* met2 20 um, 2 cells of 10 um
R396 n232 n332 10.35714286
R397 n332 n331 10.35714286
* met1 20 um, 2 cells of 10 um
R398 n330 n333 10.35714286
R399 n333 n334 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R400 n334 n335
+ 0.015k
* met2 20 um, 2 cells of 10 um
R401 n236 n336 10.35714286
R402 n336 n335 10.35714286
* met1 20 um, 2 cells of 10 um
R403 n334 n337 10.35714286
R404 n337 n338 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R405 n338 n339 15 ; one cut
* met2 20 um, 2 cells of 10 um
R406 n240 n340 10.35714286
R407 n340 n339 10.35714286
* met1 20 um, 2 cells of 10 um
R408 n338 n341 10.35714286
R409 n341 n342 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R410 n342 n343 15 ; one cut
* met2 20 um, 2 cells of 10 um
R411 n244 n344 10.35714286
R412 n344 n343 10.35714286
* met1 20 um, 2 cells of 10 um
R413 n342 n345 10.35714286
R414 n345 n346 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R415 n346 n347 15 ; one cut
* met2 20 um, 2 cells of 10 um
R416 n248 n348 10.35714286
R417 n348 n347 10.35714286
* met1 20 um, 2 cells of 10 um
R418 n346 n349 10.35714286
R419 n349 n350 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R420 n350 n351 15 ; one cut
* met2 20 um, 2 cells of 10 um
R421 n252 n352 10.35714286
R422 n352 n351 10.35714286
* met1 20 um, 2 cells of 10 um
R423 n350 n353 10.35714286
R424 n353 n354 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R425 n354 n355 0.015k ; one cut
* met2 20 um, 2 cells of 10 um
R426 n256 n356 10.35714286
R427 n356 n355 10.35714286
* met1 20 um, 2 cells of 10 um
R428 n354 n357 10.35714286
R429 n357 n358 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R430 n358 n359 15 ; one cut
* met2 20 um, 2 cells of 10 um
R431 n260 n360 10.35714286
R432 n360 n359 10.35714286
* met1 20 um, 2 cells of 10 um
R433 n358 n361 10.35714286
R434 n361 n362 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R435 n362 n363 15 ; one cut
* met2 20 um, 2 cells of 10 um
R436 n264 n364 10.35714286
R437 n364 n363 10.35714286
* met1 20 um, 2 cells of 10 um
R438 n362 n365 10.35714286
R439 n365 n366 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R440 n366 n367
+ 15
* met2 20 um, 2 cells of 10 um
R441 n268 n368 10.35714286
R442 n368 n367 10.35714286
* met2 20 um, 2 cells of 10 um
R443 n271 n369 10.35714286
R444 n369 n370 10.35714286
* via via (met2-met1): one cut, tech LEF RESISTANCE
R445 n370 n371 15 ; one cut
* met1 20 um, 2 cells of 10 um
R446 n371 n372 10.35714286
R447 n372 n373 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R448 n373 n374 15 ; one cut
* met2 20 um, 2 cells of 10 um
R449 n275 n375 10.35714286
R450 n375 n374 0.01035714286k
* met1 20 um, 2 cells of 10 um
R451 n373 n376 10.35714286
R452 n376 n377 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R453 n377 n378 15 ; one cut
* met2 20 um, 2 cells of 10 um
R454 n279 n379 10.35714286
R455 n379 n378 10.35714286
* met1 20 um, 2 cells of 10 um
R456 n377 n380 10.35714286
R457 n380 n381 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R458 n381 n382 15 ; one cut
* met2 20 um, 2 cells of 10 um
R459 n283 n383 10.35714286
R460 n383 n382 10.35714286
* met1 20 um, 2 cells of 10 um
R461 n381 n384 10.35714286
R462 n384 n385 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R463 n385 n386 15 ; one cut
* met2 20 um, 2 cells of 10 um
R464 n287 n387 10.35714286
R465 n387 n386 10.35714286
* met1 20 um, 2 cells of 10 um
R466 n385 n388 10.35714286
R467 n388 n389 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R468 n389 n390 15 ; one cut
* met2 20 um, 2 cells of 10 um
R469 n291 n391 10.35714286
R470 n391 n390 10.35714286
* met1 20 um, 2 cells of 10 um
R471 n389 n392 10.35714286
R472 n392 n393 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R473 n393 n394 15 ; one cut
* met2 20 um, 2 cells of 10 um
R474 n295 n395 10.35714286
R475 n395 n394 0.01035714286k
* met1 20 um, 2 cells of 10 um
R476 n393 n396 10.35714286
R477 n396 n397 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R478 n397 n398 15 ; one cut
* met2 20 um, 2 cells of 10 um
R479 n299 n399 10.35714286
R480 n399 n398
+ 10.35714286
* met1 20 um, 2 cells of 10 um
R481 n397 n400 10.35714286
R482 n400 n401 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R483 n401 n402 15 ; one cut
* met2 20 um, 2 cells of 10 um
R484 n303 n403 10.35714286
R485 n403 n402 10.35714286
* met1 20 um, 2 cells of 10 um
R486 n401 n404 10.35714286
R487 n404 n405 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R488 n405 n406 15 ; one cut
* met2 20 um, 2 cells of 10 um
R489 n307 n407 10.35714286
R490 n407 n406 10.35714286
* met1 20 um, 2 cells of 10 um
R491 n405 n408 10.35714286
R492 n408 n409 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R493 n409 n410 15 ; one cut
* met2 20 um, 2 cells of 10 um
R494 n311 n411 10.35714286
R495 n411 n410 10.35714286
* met1 20 um, 2 cells of 10 um
R496 n409 n412 10.35714286
R497 n412 n413 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R498 n413 n414 15 ; one cut
* met2 20 um, 2 cells of 10 um
R499 n315 n415 10.35714286
R500 n415 n414 0.01035714286k
* met1 20 um, 2 cells of 10 um
R501 n413 n416 10.35714286
R502 n416 n417 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R503 n417 n418 15 ; one cut
* met2 20 um, 2 cells of 10 um
R504 n319 n419 10.35714286
R505 n419 n418 10.35714286
* met1 20 um, 2 cells of 10 um
R506 n417 n420 10.35714286
R507 n420 n421 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R508 n421 n422 15 ; one cut
* met2 20 um, 2 cells of 10 um
R509 n323 n423 10.35714286
R510 n423 n422 10.35714286
* met1 20 um, 2 cells of 10 um
R511 n421 n424 10.35714286
R512 n424 n425 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R513 n425 n426 15 ; one cut
* met2 20 um, 2 cells of 10 um
R514 n327 n427 10.35714286
R515 n427 n426 10.35714286
* met1 20 um, 2 cells of 10 um
R516 n425 n428 10.35714286
R517 n428 n429 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R518 n429 n430 15 ; one cut
* met2 20 um, 2 cells of 10 um
R519 n331 n431 10.35714286
R520 n431 n430
+ 10.35714286
* met1 20 um, 2 cells of 10 um
R521 n429 n432 10.35714286
R522 n432 n433 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R523 n433 n434 15 ; one cut
* met2 20 um, 2 cells of 10 um
R524 n335 n435 10.35714286
R525 n435 n434 0.01035714286k
* met1 20 um, 2 cells of 10 um
R526 n433 n436 10.35714286
R527 n436 n437 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R528 n437 n438 15 ; one cut
* met2 20 um, 2 cells of 10 um
R529 n339 n439 10.35714286
R530 n439 n438 10.35714286
* met1 20 um, 2 cells of 10 um
R531 n437 n440 10.35714286
R532 n440 n441 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R533 n441 n442 15 ; one cut
* met2 20 um, 2 cells of 10 um
R534 n343 n443 10.35714286
R535 n443 n442 10.35714286
* met1 20 um, 2 cells of 10 um
R536 n441 n444 10.35714286
R537 n444 n445 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R538 n445 n446 15 ; one cut
* met2 20 um, 2 cells of 10 um
R539 n347 n447 10.35714286
R540 n447 n446 10.35714286
* met1 20 um, 2 cells of 10 um
R541 n445 n448 10.35714286
R542 n448 n449 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R543 n449 n450 15 ; one cut
* met2 20 um, 2 cells of 10 um
R544 n351 n451 10.35714286
R545 n451 n450 10.35714286
* met1 20 um, 2 cells of 10 um
R546 n449 n452 10.35714286
R547 n452 n453 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R548 n453 n454 15 ; one cut
* met2 20 um, 2 cells of 10 um
R549 n355 n455 10.35714286
R550 n455 n454 0.01035714286k
* met1 20 um, 2 cells of 10 um
R551 n453 n456 10.35714286
R552 n456 n457 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R553 n457 n458 15 ; one cut
* met2 20 um, 2 cells of 10 um
R554 n359 n459 10.35714286
R555 n459 n458 10.35714286
* met1 20 um, 2 cells of 10 um
R556 n457 n460 10.35714286
R557 n460 n461 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R558 n461 n462 15 ; one cut
* met2 20 um, 2 cells of 10 um
R559 n363 n463 10.35714286
R560 n463 n462
+ 10.35714286
* met1 20 um, 2 cells of 10 um
R561 n461 n464 10.35714286
R562 n464 n465 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R563 n465 n466 15 ; one cut
* met2 20 um, 2 cells of 10 um
R564 n367 n467 10.35714286
R565 n467 n466 10.35714286
* met2 20 um, 2 cells of 10 um
R566 n370 n468 10.35714286
R567 n468 n469 10.35714286
* via via (met2-met1): one cut, tech LEF RESISTANCE
R568 n469 n470 15 ; one cut
* met1 20 um, 2 cells of 10 um
R569 n470 n471 10.35714286
R570 n471 n472 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R571 n472 n473 15 ; one cut
* met2 20 um, 2 cells of 10 um
R572 n374 n474 10.35714286
R573 n474 n473 10.35714286
* met1 20 um, 2 cells of 10 um
R574 n472 n475 10.35714286
R575 n475 n476 0.01035714286k
* via via (met1-met2): one cut, tech LEF RESISTANCE
R576 n476 n477 15 ; one cut
* met2 20 um, 2 cells of 10 um
R577 n378 n478 10.35714286
R578 n478 n477 10.35714286
* met1 20 um, 2 cells of 10 um
R579 n476 n479 10.35714286
R580 n479 n480 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R581 n480 n481 15 ; one cut
* met2 20 um, 2 cells of 10 um
R582 n382 n482 10.35714286
R583 n482 n481 10.35714286
* met1 20 um, 2 cells of 10 um
R584 n480 n483 10.35714286
R585 n483 n484 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R586 n484 n485 15 ; one cut
* met2 20 um, 2 cells of 10 um
R587 n386 n486 10.35714286
R588 n486 n485 10.35714286
* met1 20 um, 2 cells of 10 um
R589 n484 n487 10.35714286
R590 n487 n488 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R591 n488 n489 15 ; one cut
* met2 20 um, 2 cells of 10 um
R592 n390 n490 10.35714286
R593 n490 n489 10.35714286
* met1 20 um, 2 cells of 10 um
R594 n488 n491 10.35714286
R595 n491 n492 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R596 n492 n493 15 ; one cut
* met2 20 um, 2 cells of 10 um
R597 n394 n494 10.35714286
R598 n494 n493 10.35714286
* met1 20 um, 2 cells of 10 um
R599 n492 n495 10.35714286
R600 n495 n496
+ 0.01035714286k
* via via (met1-met2): one cut, tech LEF RESISTANCE
R601 n496 n497 15 ; one cut
* met2 20 um, 2 cells of 10 um
R602 n398 n498 10.35714286
R603 n498 n497 10.35714286
* met1 20 um, 2 cells of 10 um
R604 n496 n499 10.35714286
R605 n499 n500 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R606 n500 n501 15 ; one cut
* met2 20 um, 2 cells of 10 um
R607 n402 n502 10.35714286
R608 n502 n501 10.35714286
* met1 20 um, 2 cells of 10 um
R609 n500 n503 10.35714286
R610 n503 n504 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R611 n504 n505 15 ; one cut
* met2 20 um, 2 cells of 10 um
R612 n406 n506 10.35714286
R613 n506 n505 10.35714286
* met1 20 um, 2 cells of 10 um
R614 n504 n507 10.35714286
R615 n507 n508 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R616 n508 n509 15 ; one cut
* met2 20 um, 2 cells of 10 um
R617 n410 n510 10.35714286
R618 n510 n509 10.35714286
* met1 20 um, 2 cells of 10 um
R619 n508 n511 10.35714286
R620 n511 n512 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R621 n512 n513 15 ; one cut
* met2 20 um, 2 cells of 10 um
R622 n414 n514 10.35714286
R623 n514 n513 10.35714286
* met1 20 um, 2 cells of 10 um
R624 n512 n515 10.35714286
R625 n515 n516 0.01035714286k
* via via (met1-met2): one cut, tech LEF RESISTANCE
R626 n516 n517 15 ; one cut
* met2 20 um, 2 cells of 10 um
R627 n418 n518 10.35714286
R628 n518 n517 10.35714286
* met1 20 um, 2 cells of 10 um
R629 n516 n519 10.35714286
R630 n519 n520 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R631 n520 n521 15 ; one cut
* met2 20 um, 2 cells of 10 um
R632 n422 n522 10.35714286
R633 n522 n521 10.35714286
* met1 20 um, 2 cells of 10 um
R634 n520 n523 10.35714286
R635 n523 n524 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R636 n524 n525 15 ; one cut
* met2 20 um, 2 cells of 10 um
R637 n426 n526 10.35714286
R638 n526 n525 10.35714286
* met1 20 um, 2 cells of 10 um
R639 n524 n527 10.35714286
R640 n527 n528
+ 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R641 n528 n529 15 ; one cut
* met2 20 um, 2 cells of 10 um
R642 n430 n530 10.35714286
R643 n530 n529 10.35714286
* met1 20 um, 2 cells of 10 um
R644 n528 n531 10.35714286
R645 n531 n532 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R646 n532 n533 15 ; one cut
* met2 20 um, 2 cells of 10 um
R647 n434 n534 10.35714286
R648 n534 n533 10.35714286
* met1 20 um, 2 cells of 10 um
R649 n532 n535 10.35714286
R650 n535 n536 0.01035714286k
* via via (met1-met2): one cut, tech LEF RESISTANCE
R651 n536 n537 15 ; one cut
* met2 20 um, 2 cells of 10 um
R652 n438 n538 10.35714286
R653 n538 n537 10.35714286
* met1 20 um, 2 cells of 10 um
R654 n536 n539 10.35714286
R655 n539 n540 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R656 n540 n541 15 ; one cut
* met2 20 um, 2 cells of 10 um
R657 n442 n542 10.35714286
R658 n542 n541 10.35714286
* met1 20 um, 2 cells of 10 um
R659 n540 n543 10.35714286
R660 n543 n544 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R661 n544 n545 15 ; one cut
* met2 20 um, 2 cells of 10 um
R662 n446 n546 10.35714286
R663 n546 n545 10.35714286
* met1 20 um, 2 cells of 10 um
R664 n544 n547 10.35714286
R665 n547 n548 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R666 n548 n549 15 ; one cut
* met2 20 um, 2 cells of 10 um
R667 n450 n550 10.35714286
R668 n550 n549 10.35714286
* met1 20 um, 2 cells of 10 um
R669 n548 n551 10.35714286
R670 n551 n552 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R671 n552 n553 15 ; one cut
* met2 20 um, 2 cells of 10 um
R672 n454 n554 10.35714286
R673 n554 n553 10.35714286
* met1 20 um, 2 cells of 10 um
R674 n552 n555 10.35714286
R675 n555 n556 0.01035714286k
* via via (met1-met2): one cut, tech LEF RESISTANCE
R676 n556 n557 15 ; one cut
* met2 20 um, 2 cells of 10 um
R677 n458 n558 10.35714286
R678 n558 n557 10.35714286
* met1 20 um, 2 cells of 10 um
R679 n556 n559 10.35714286
R680 n559 n560
+ 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R681 n560 n561 15 ; one cut
* met2 20 um, 2 cells of 10 um
R682 n462 n562 10.35714286
R683 n562 n561 10.35714286
* met1 20 um, 2 cells of 10 um
R684 n560 n563 10.35714286
R685 n563 s3_A 10.35714286
* via via (met1-met2): one cut, tech LEF RESISTANCE
R686 s3_A n564 15 ; one cut
* met2 20 um, 2 cells of 10 um
R687 n466 n565 10.35714286
R688 n565 n564 10.35714286
* node capacitance to ground: the pi halves of the adjacent cells
C1 drv_Y 0 0.42371488f
C2 n1
+ 0 0.38944961f
C3 n2 0 0.84742976f
C4 n3 0 0.84742976f
C5 n4 0 0.38944961f
C6 n5 0 0.84742976f
C7 n6 0 0.84742976f
C8 n7 0 0.38944961f
C9 n8 0 0.84742976f
C10 n9 0 0.84742976f
C11 n10 0 0.38944961f
C12 n11 0 0.84742976f
C13 n12 0 0.84742976f
C14 n13 0 0.38944961f
C15 n14 0 0.84742976f
C16 n15 0 0.84742976f
C17 n16 0 0.38944961f
C18 n17 0 0.84742976f
C19 n18 0 0.84742976f
C20 n19 0 0.38944961f
C21 n20 0 0.84742976f
C22 n21 0 0.84742976f
C23 n22 0 0.38944961f
C24 n23 0 0.84742976f
C25 n24 0 0.84742976f
C26 n25 0 0.38944961f
C27 n26 0 0.84742976f
C28 n27 0 0.84742976f
C29 n28 0 0.38944961f
C30 n29 0 0.84742976f
C31 n30 0 0.84742976f
C32 n31 0 0.38944961f
C33 n32 0 0.84742976f
C34 n33 0 0.84742976f
C35 n34 0 0.38944961f
C36 n35 0 0.84742976f
C37 n36 0 0.84742976f
C38 n37 0 0.38944961f
C39 n38 0 0.84742976f
C40 n39 0 0.84742976f
C41 n40 0 0.38944961f
C42 n41 0 0.84742976f
C43 n42 0 0.84742976f
C44 n43 0 0.38944961f
C45 n44 0 0.84742976f
C46 n45 0 0.84742976f
C47 n46 0 0.38944961f
C48 n47 0 0.84742976f
C49 n48 0 0.84742976f
C50 n49 0 0.38944961f
C51 n50 0 0.84742976f
C52 n51 0 0.84742976f
C53 n52 0 0.38944961f
C54 n53 0 0.84742976f
C55 n54 0 0.84742976f
C56 n55 0 0.38944961f
C57 n56 0 0.84742976f
C58 n57 0 0.84742976f
C59 n58 0 0.38944961f
C60 n59 0 0.84742976f
C61 n60 0 0.84742976f
C62 n61 0 0.38944961f
C63 n62 0 0.84742976f
C64 n63 0 0.84742976f
C65 n64 0 0.38944961f
C66 n65 0 0.84742976f
C67 n66 0 0.84742976f
C68 n67 0 0.38944961f
C69 n68 0 0.84742976f
C70 n69 0 0.84742976f
C71 n70 0 0.38944961f
C72 n71 0 0.84742976f
C73 n72 0 0.42371488f
C74 n73 0 0.38944961f
C75 n74 0 0.77889922f
C76 n75 0 0.77889922f
C77 n76 0 0.42371488f
C78 n77 0 0.84742976f
C79 n78 0 0.84742976f
C80 n79 0 0.77889922f
C81 n80 0 0.77889922f
C82 n81 0 0.84742976f
C83 s1_A 0 0.84742976f
C84 n82 0 0.77889922f
C85 n83 0 0.77889922f
C86 n84 0 0.84742976f
C87 n85 0 0.84742976f
C88 n86 0 0.77889922f
C89 n87 0 0.77889922f
C90 n88 0 0.84742976f
C91 n89 0 0.84742976f
C92 n90 0 0.77889922f
C93 n91 0 0.77889922f
C94 n92 0 0.84742976f
C95 n93 0 0.84742976f
C96 n94 0 0.77889922f
C97 n95 0 0.77889922f
C98 n96 0 0.84742976f
C99 n97 0 0.84742976f
C100 n98 0 0.77889922f
C101 n99 0 0.77889922f
C102 n100 0 0.84742976f
C103 n101 0 0.84742976f
C104 n102 0 0.77889922f
C105 n103 0 0.77889922f
C106 n104 0 0.84742976f
C107 n105 0 0.84742976f
C108 n106 0 0.77889922f
C109 n107 0 0.77889922f
C110 n108 0 0.84742976f
C111 n109 0 0.84742976f
C112 n110 0 0.77889922f
C113 n111 0 0.77889922f
C114 n112 0 0.84742976f
C115 n113 0 0.84742976f
C116 n114 0 0.77889922f
C117 n115 0 0.77889922f
C118 n116 0 0.84742976f
C119 n117 0 0.84742976f
C120 n118 0 0.77889922f
C121 n119 0 0.77889922f
C122 n120 0 0.84742976f
C123 n121 0 0.84742976f
C124 n122 0 0.77889922f
C125 n123 0 0.77889922f
C126 n124 0 0.84742976f
C127 n125 0 0.84742976f
C128 n126 0 0.77889922f
C129 n127 0 0.77889922f
C130 n128 0 0.84742976f
C131 n129 0 0.84742976f
C132 n130 0 0.77889922f
C133 n131 0 0.77889922f
C134 n132 0 0.84742976f
C135 n133 0 0.84742976f
C136 n134 0 0.77889922f
C137 n135 0 0.77889922f
C138 n136 0 0.84742976f
C139 n137 0 0.84742976f
C140 n138 0 0.77889922f
C141 n139 0 0.77889922f
C142 n140 0 0.84742976f
C143 n141 0 0.84742976f
C144 n142 0 0.77889922f
C145 n143 0 0.77889922f
C146 n144 0 0.84742976f
C147 n145 0 0.84742976f
C148 n146 0 0.77889922f
C149 n147 0 0.77889922f
C150 n148 0 0.84742976f
C151 n149 0 0.84742976f
C152 n150 0 0.77889922f
C153 n151 0 0.77889922f
C154 n152 0 0.84742976f
C155 n153 0 0.84742976f
C156 n154 0 0.77889922f
C157 n155 0 0.77889922f
C158 n156 0 0.84742976f
C159 n157 0 0.84742976f
C160 n158 0 0.77889922f
C161 n159 0 0.77889922f
C162 n160 0 0.84742976f
C163 n161 0 0.84742976f
C164 n162 0 0.77889922f
C165 n163 0 0.77889922f
C166 n164 0 0.84742976f
C167 n165 0 0.84742976f
C168 n166 0 0.77889922f
C169 n167 0 0.77889922f
C170 n168 0 0.84742976f
C171 n169 0 0.42371488f
C172 n170 0 0.77889922f
C173 n171 0 0.77889922f
C174 n172 0 0.77889922f
C175 n173 0 0.77889922f
C176 n174 0 0.42371488f
C177 n175 0 0.84742976f
C178 n176 0 0.84742976f
C179 n177 0 0.77889922f
C180 n178 0 0.77889922f
C181 n179 0 0.84742976f
C182 n180 0 0.84742976f
C183 n181 0 0.77889922f
C184 n182 0 0.77889922f
C185 n183 0 0.84742976f
C186 n184 0 0.84742976f
C187 n185 0 0.77889922f
C188 n186 0 0.77889922f
C189 n187 0 0.84742976f
C190 n188 0 0.84742976f
C191 n189 0 0.77889922f
C192 n190 0 0.77889922f
C193 n191 0 0.84742976f
C194 n192 0 0.84742976f
C195 n193 0 0.77889922f
C196 n194 0 0.77889922f
C197 n195 0 0.84742976f
C198 n196 0 0.84742976f
C199 n197 0 0.77889922f
C200 n198 0 0.77889922f
C201 n199 0 0.84742976f
C202 n200 0 0.84742976f
C203 n201 0 0.77889922f
C204 n202 0 0.77889922f
C205 n203 0 0.84742976f
C206 s2_A 0 0.84742976f
C207 n204 0 0.77889922f
C208 n205 0 0.77889922f
C209 n206 0 0.84742976f
C210 n207 0 0.84742976f
C211 n208 0 0.77889922f
C212 n209 0 0.77889922f
C213 n210 0 0.84742976f
C214 n211 0 0.84742976f
C215 n212 0 0.77889922f
C216 n213 0 0.77889922f
C217 n214 0 0.84742976f
C218 n215 0 0.84742976f
C219 n216 0 0.77889922f
C220 n217 0 0.77889922f
C221 n218 0 0.84742976f
C222 n219 0 0.84742976f
C223 n220 0 0.77889922f
C224 n221 0 0.77889922f
C225 n222 0 0.84742976f
C226 n223 0 0.84742976f
C227 n224 0 0.77889922f
C228 n225 0 0.77889922f
C229 n226 0 0.84742976f
C230 n227 0 0.84742976f
C231 n228 0 0.77889922f
C232 n229 0 0.77889922f
C233 n230 0 0.84742976f
C234 n231 0 0.84742976f
C235 n232 0 0.77889922f
C236 n233 0 0.77889922f
C237 n234 0 0.84742976f
C238 n235 0 0.84742976f
C239 n236 0 0.77889922f
C240 n237 0 0.77889922f
C241 n238 0 0.84742976f
C242 n239 0 0.84742976f
C243 n240 0 0.77889922f
C244 n241 0 0.77889922f
C245 n242 0 0.84742976f
C246 n243 0 0.84742976f
C247 n244 0 0.77889922f
C248 n245 0 0.77889922f
C249 n246 0 0.84742976f
C250 n247 0 0.84742976f
C251 n248 0 0.77889922f
C252 n249 0 0.77889922f
C253 n250 0 0.84742976f
C254 n251 0 0.84742976f
C255 n252 0 0.77889922f
C256 n253 0 0.77889922f
C257 n254 0 0.84742976f
C258 n255 0 0.84742976f
C259 n256 0 0.77889922f
C260 n257 0 0.77889922f
C261 n258 0 0.84742976f
C262 n259 0 0.84742976f
C263 n260 0 0.77889922f
C264 n261 0 0.77889922f
C265 n262 0 0.84742976f
C266 n263 0 0.84742976f
C267 n264 0 0.77889922f
C268 n265 0 0.77889922f
C269 n266 0 0.84742976f
C270 n267 0 0.42371488f
C271 n268 0 0.77889922f
C272 n269 0 0.77889922f
C273 n270 0 0.77889922f
C274 n271 0 0.77889922f
C275 n272 0 0.42371488f
C276 n273 0 0.84742976f
C277 n274 0 0.84742976f
C278 n275 0 0.77889922f
C279 n276 0 0.77889922f
C280 n277 0 0.84742976f
C281 n278 0 0.84742976f
C282 n279 0 0.77889922f
C283 n280 0 0.77889922f
C284 n281 0 0.84742976f
C285 n282 0 0.84742976f
C286 n283 0 0.77889922f
C287 n284 0 0.77889922f
C288 n285 0 0.84742976f
C289 n286 0 0.84742976f
C290 n287 0 0.77889922f
C291 n288 0 0.77889922f
C292 n289 0 0.84742976f
C293 n290 0 0.84742976f
C294 n291 0 0.77889922f
C295 n292 0 0.77889922f
C296 n293 0 0.84742976f
C297 n294 0 0.84742976f
C298 n295 0 0.77889922f
C299 n296 0 0.77889922f
C300 n297 0 0.84742976f
C301 n298 0 0.84742976f
C302 n299 0 0.77889922f
C303 n300 0 0.77889922f
C304 n301 0 0.84742976f
C305 n302 0 0.84742976f
C306 n303 0 0.77889922f
C307 n304 0 0.77889922f
C308 n305 0 0.84742976f
C309 n306 0 0.84742976f
C310 n307 0 0.77889922f
C311 n308 0 0.77889922f
C312 n309 0 0.84742976f
C313 n310 0 0.84742976f
C314 n311 0 0.77889922f
C315 n312 0 0.77889922f
C316 n313 0 0.84742976f
C317 n314 0 0.84742976f
C318 n315 0 0.77889922f
C319 n316 0 0.77889922f
C320 n317 0 0.84742976f
C321 n318 0 0.84742976f
C322 n319 0 0.77889922f
C323 n320 0 0.77889922f
C324 n321 0 0.84742976f
C325 n322 0 0.84742976f
C326 n323 0 0.77889922f
C327 n324 0 0.77889922f
C328 n325 0 0.84742976f
C329 n326 0 0.84742976f
C330 n327 0 0.77889922f
C331 n328 0 0.77889922f
C332 n329 0 0.84742976f
C333 n330 0 0.84742976f
C334 n331 0 0.77889922f
C335 n332 0 0.77889922f
C336 n333 0 0.84742976f
C337 n334 0 0.84742976f
C338 n335 0 0.77889922f
C339 n336 0 0.77889922f
C340 n337 0 0.84742976f
C341 n338 0 0.84742976f
C342 n339 0 0.77889922f
C343 n340 0 0.77889922f
C344 n341 0 0.84742976f
C345 n342 0 0.84742976f
C346 n343 0 0.77889922f
C347 n344 0 0.77889922f
C348 n345 0 0.84742976f
C349 n346 0 0.84742976f
C350 n347 0 0.77889922f
C351 n348 0 0.77889922f
C352 n349 0 0.84742976f
C353 n350 0 0.84742976f
C354 n351 0 0.77889922f
C355 n352 0 0.77889922f
C356 n353 0 0.84742976f
C357 n354 0 0.84742976f
C358 n355 0 0.77889922f
C359 n356 0 0.77889922f
C360 n357 0 0.84742976f
C361 n358 0 0.84742976f
C362 n359 0 0.77889922f
C363 n360 0 0.77889922f
C364 n361 0 0.84742976f
C365 n362 0 0.84742976f
C366 n363 0 0.77889922f
C367 n364 0 0.77889922f
C368 n365 0 0.84742976f
C369 n366 0 0.42371488f
C370 n367 0 0.77889922f
C371 n368 0 0.77889922f
C372 n369 0 0.77889922f
C373 n370 0 0.77889922f
C374 n371 0 0.42371488f
C375 n372 0 0.84742976f
C376 n373 0 0.84742976f
C377 n374 0 0.77889922f
C378 n375 0 0.77889922f
C379 n376 0 0.84742976f
C380 n377 0 0.84742976f
C381 n378 0 0.77889922f
C382 n379 0 0.77889922f
C383 n380 0 0.84742976f
C384 n381 0 0.84742976f
C385 n382 0 0.77889922f
C386 n383 0 0.77889922f
C387 n384 0 0.84742976f
C388 n385 0 0.84742976f
C389 n386 0 0.77889922f
C390 n387 0 0.77889922f
C391 n388 0 0.84742976f
C392 n389 0 0.84742976f
C393 n390 0 0.77889922f
C394 n391 0 0.77889922f
C395 n392 0 0.84742976f
C396 n393 0 0.84742976f
C397 n394 0 0.77889922f
C398 n395 0 0.77889922f
C399 n396 0 0.84742976f
C400 n397 0 0.84742976f
C401 n398 0 0.77889922f
C402 n399 0 0.77889922f
C403 n400 0 0.84742976f
C404 n401 0 0.84742976f
C405 n402 0 0.77889922f
C406 n403 0 0.77889922f
C407 n404 0 0.84742976f
C408 n405 0 0.84742976f
C409 n406 0 0.77889922f
C410 n407 0 0.77889922f
C411 n408 0 0.84742976f
C412 n409 0 0.84742976f
C413 n410 0 0.77889922f
C414 n411 0 0.77889922f
C415 n412 0 0.84742976f
C416 n413 0 0.84742976f
C417 n414 0 0.77889922f
C418 n415 0 0.77889922f
C419 n416 0 0.84742976f
C420 n417 0 0.84742976f
C421 n418 0 0.77889922f
C422 n419 0 0.77889922f
C423 n420 0 0.84742976f
C424 n421 0 0.84742976f
C425 n422 0 0.77889922f
C426 n423 0 0.77889922f
C427 n424 0 0.84742976f
C428 n425 0 0.84742976f
C429 n426 0 0.77889922f
C430 n427 0 0.77889922f
C431 n428 0 0.84742976f
C432 n429 0 0.84742976f
C433 n430 0 0.77889922f
C434 n431 0 0.77889922f
C435 n432 0 0.84742976f
C436 n433 0 0.84742976f
C437 n434 0 0.77889922f
C438 n435 0 0.77889922f
C439 n436 0 0.84742976f
C440 n437 0 0.84742976f
C441 n438 0 0.77889922f
C442 n439 0 0.77889922f
C443 n440 0 0.84742976f
C444 n441 0 0.84742976f
C445 n442 0 0.77889922f
C446 n443 0 0.77889922f
C447 n444 0 0.84742976f
C448 n445 0 0.84742976f
C449 n446 0 0.77889922f
C450 n447 0 0.77889922f
C451 n448 0 0.84742976f
C452 n449 0 0.84742976f
C453 n450 0 0.77889922f
C454 n451 0 0.77889922f
C455 n452 0 0.84742976f
C456 n453 0 0.84742976f
C457 n454 0 0.77889922f
C458 n455 0 0.77889922f
C459 n456 0 0.84742976f
C460 n457 0 0.84742976f
C461 n458 0 0.77889922f
C462 n459 0 0.77889922f
C463 n460 0 0.84742976f
C464 n461 0 0.84742976f
C465 n462 0 0.77889922f
C466 n463 0 0.77889922f
C467 n464 0 0.84742976f
C468 n465 0 0.42371488f
C469 n466 0 0.77889922f
C470 n467 0 0.77889922f
C471 n468 0 0.77889922f
C472 n469 0 0.38944961f
C473 n470 0 0.42371488f
C474 n471 0 0.84742976f
C475 n472 0 0.84742976f
C476 n473 0 0.38944961f
C477 n474 0 0.77889922f
C478 n475 0 0.84742976f
C479 n476 0 0.84742976f
C480 n477 0 0.38944961f
C481 n478 0 0.77889922f
C482 n479 0 0.84742976f
C483 n480 0 0.84742976f
C484 n481 0 0.38944961f
C485 n482 0 0.77889922f
C486 n483 0 0.84742976f
C487 n484 0 0.84742976f
C488 n485 0 0.38944961f
C489 n486 0 0.77889922f
C490 n487 0 0.84742976f
C491 n488 0 0.84742976f
C492 n489 0 0.38944961f
C493 n490 0 0.77889922f
C494 n491 0 0.84742976f
C495 n492 0 0.84742976f
C496 n493 0 0.38944961f
C497 n494 0 0.77889922f
C498 n495 0 0.84742976f
C499 n496 0 0.84742976f
C500 n497 0 0.38944961f
C501 n498 0 0.77889922f
C502 n499 0 0.84742976f
C503 n500 0 0.84742976f
C504 n501 0 0.38944961f
C505 n502 0 0.77889922f
C506 n503 0 0.84742976f
C507 n504 0 0.84742976f
C508 n505 0 0.38944961f
C509 n506 0 0.77889922f
C510 n507 0 0.84742976f
C511 n508 0 0.84742976f
C512 n509 0 0.38944961f
C513 n510 0 0.77889922f
C514 n511 0 0.84742976f
C515 n512 0 0.84742976f
C516 n513 0 0.38944961f
C517 n514 0 0.77889922f
C518 n515 0 0.84742976f
C519 n516 0 0.84742976f
C520 n517 0 0.38944961f
C521 n518 0 0.77889922f
C522 n519 0 0.84742976f
C523 n520 0 0.84742976f
C524 n521 0 0.38944961f
C525 n522 0 0.77889922f
C526 n523 0 0.84742976f
C527 n524 0 0.84742976f
C528 n525 0 0.38944961f
C529 n526 0 0.77889922f
C530 n527 0 0.84742976f
C531 n528 0 0.84742976f
C532 n529 0 0.38944961f
C533 n530 0 0.77889922f
C534 n531 0 0.84742976f
C535 n532 0 0.84742976f
C536 n533 0 0.38944961f
C537 n534 0 0.77889922f
C538 n535 0 0.84742976f
C539 n536 0 0.84742976f
C540 n537 0 0.38944961f
C541 n538 0 0.77889922f
C542 n539 0 0.84742976f
C543 n540 0 0.84742976f
C544 n541 0 0.38944961f
C545 n542 0 0.77889922f
C546 n543 0 0.84742976f
C547 n544 0 0.84742976f
C548 n545 0 0.38944961f
C549 n546 0 0.77889922f
C550 n547 0 0.84742976f
C551 n548 0 0.84742976f
C552 n549 0 0.38944961f
C553 n550 0 0.77889922f
C554 n551 0 0.84742976f
C555 n552 0 0.84742976f
C556 n553 0 0.38944961f
C557 n554 0 0.77889922f
C558 n555 0 0.84742976f
C559 n556 0 0.84742976f
C560 n557 0 0.38944961f
C561 n558 0 0.77889922f
C562 n559 0 0.84742976f
C563 n560 0 0.84742976f
C564 n561 0 0.38944961f
C565 n562 0 0.77889922f
C566 n563 0 0.84742976f
C567 s3_A 0 0.42371488f
C568 n564 0 0.38944961f
C569 n565 0 0.77889922f
.ends mesh
