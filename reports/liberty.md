# Written Liberty libraries: checks 2-4 (issue 8)

Corner ss_n40C_1v44 (1.44 V, -40 C). Every reference value is a project ngspice run; the shipped Liberty is read only for check 4.
Limits: check 2 |lib - sim| <= max(5.0 %, 2.0 ps) per table type and arc; check 3 capacitances 0.85-1.42 x the second method (the measured range of written / second over both libraries, widened by 10 % each way), largest output transition at (max_transition, max_capacitance) within 0.5-1.12 x max_transition; check 4 median |error| <= 25.0 % per table type and library.

## hd: wovel_hd.lib

Verdict: checks 2-3 pass, check 4 **unmet** (UNMET rows below) (check2 pass, check3_sense pass, check3_function pass, check3_pins pass, check3_caps pass, check3_max pass, check4 **FAIL**). 184 decks, 316 s ngspice CPU (their logs), 11 s wall for this run (decks already done in the run folder are read, not rerun).
Grids (library units): inv_2 9x9 (0.01-5 ns, 0.0005-0.3301 pF); buf_8 9x9 (0.01-5 ns, 0.0005-1.336 pF); nand3_1 9x9 (0.01-5 ns, 0.0005-0.1631 pF); o21ai_1 9x9 (0.01-5 ns, 0.0005-0.073 pF); xor2_1 9x9 (0.01-5 ns, 0.0005-0.07305 pF); mux2_1 9x9 (0.01-5 ns, 0.0005-0.165 pF); clkbuf_4 9x9 (0.01-5 ns, 0.0005-0.6716 pF); nand2_1 9x9 (0.01-5 ns, 0.0005-0.164 pF); nor2_1 9x9 (0.01-5 ns, 0.0005-0.0737 pF).

### Check 2: direct runs off the grid (worst per cell and table type)

| cell | arcs | points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| inv_2 | 1 | 15 | +1.71% (0.88 ps, A at 0.02787 ns/0.0007503 pF) pass | -6.87% (-1.56 ps, A at 0.02787 ns/0.0007503 pF) pass | +2.98% (1.15 ps, A at 0.1172 ns/0.001446 pF) pass | +11.49% (0.82 ps, A at 0.02787 ns/0.0007503 pF) pass |
| buf_8 | 1 | 15 | -0.82% (-9.60 ps, A at 3.91 ns/0.01579 pF) pass | -0.45% (-11.39 ps, A at 3.91 ns/0.01579 pF) pass | +1.21% (1.36 ps, A at 3.91 ns/0.01579 pF) pass | -0.78% (-0.73 ps, A at 3.91 ns/0.01579 pF) pass |
| nand3_1 | 3 | 45 | +1.28% (0.95 ps, A at 0.02787 ns/0.000718 pF) pass | -1.89% (-21.36 ps, A at 3.91 ns/0.00629 pF) pass | +2.43% (2.14 ps, C at 0.4858 ns/0.000718 pF) pass | +2.40% (2.04 ps, A at 0.1433 ns/0.003698 pF) pass |
| o21ai_1 | 5 | 75 | +2.24% (1.87 ps, B1 when A1&A2 at 0.02787 ns/0.0006827 pF) pass | -1.73% (-15.63 ps, B1 when A1&A2 at 3.91 ns/0.004424 pF) pass | +1.80% (2.46 ps, A2 at 0.4858 ns/0.0006827 pF) pass | +12.34% (1.61 ps, B1 when A1&A2 at 0.02787 ns/0.0006827 pF) pass |
| xor2_1 | 4 | 60 | -1.19% (-5.35 ps, B when A at 0.4858 ns/0.0006828 pF) pass | -1.57% (-34.57 ps, B when A at 3.91 ns/0.0535 pF) pass | +2.23% (2.41 ps, B when A at 0.4858 ns/0.0006828 pF) pass | -1.33% (-1.56 ps, B when A at 0.4858 ns/0.004426 pF) pass |
| mux2_1 | 6 | 90 | -0.67% (-9.00 ps, A0 when A1&!S at 3.91 ns/0.0007183 pF) pass | -0.52% (-14.75 ps, A1 when !A0&S at 3.91 ns/0.006322 pF) pass | +0.97% (2.23 ps, A0 when A1&!S at 3.91 ns/0.006322 pF) pass | +0.70% (5.49 ps, A1 when !A0&S at 3.91 ns/0.1148 pF) pass |
| clkbuf_4 | 1 | 15 | -0.73% (-2.80 ps, A at 0.4858 ns/0.0007842 pF) pass | -0.47% (-12.41 ps, A at 3.91 ns/0.01168 pF) pass | +0.85% (1.27 ps, A at 3.91 ns/0.01168 pF) pass | -0.97% (-1.09 ps, A at 3.91 ns/0.01168 pF) pass |
| nand2_1 | 2 | 30 | +1.93% (1.30 ps, A at 0.02787 ns/0.000718 pF) pass | -2.00% (-20.96 ps, A at 3.91 ns/0.006305 pF) pass | +2.47% (27.19 ps, B at 4.133 ns/0.03017 pF) pass | +6.08% (1.14 ps, A at 0.02787 ns/0.000718 pF) pass |
| nor2_1 | 2 | 30 | +2.94% (3.81 ps, B at 0.02787 ns/0.0006831 pF) pass | -3.49% (-0.91 ps, B at 0.02787 ns/0.0006831 pF) pass | +2.07% (2.42 ps, B at 0.4858 ns/0.0006831 pF) pass | +11.71% (1.42 ps, A at 0.02787 ns/0.0006831 pF) pass |

### Check 3

timing_sense, when and sdf_cond: 25 groups, all agree with the simulated direction; function at the simulated rows pass; pin directions and pg_pins against the netlist and LEF pass.

Pin capacitance, written (charge method) against the second method (R = 50 kohm step against 9 reference capacitors):

| cell | pin | rise_capacitance lib / second (pF) | fall_capacitance | capacitance | verdict |
|---|---|---|---|---|---|
| inv_2 | A | 0.00361 / 0.00314 (+15.06%) | 0.00361 / 0.00297 (+21.43%) | 0.00361 / 0.00305 (+18.16%) | pass |
| buf_8 | A | 0.00541 / 0.00469 (+15.52%) | 0.00541 / 0.00446 (+21.37%) | 0.00541 / 0.00457 (+18.37%) | pass |
| nand3_1 | A | 0.00180 / 0.00157 (+15.21%) | 0.00180 / 0.00148 (+22.19%) | 0.00180 / 0.00152 (+18.60%) | pass |
| nand3_1 | B | 0.00175 / 0.00153 (+14.70%) | 0.00173 / 0.00148 (+16.55%) | 0.00174 / 0.00150 (+15.61%) | pass |
| nand3_1 | C | 0.00175 / 0.00153 (+14.11%) | 0.00172 / 0.00149 (+16.05%) | 0.00174 / 0.00151 (+15.07%) | pass |
| o21ai_1 | A1 | 0.00170 / 0.00155 (+9.81%) | 0.00169 / 0.00148 (+13.90%) | 0.00169 / 0.00152 (+11.80%) | pass |
| o21ai_1 | A2 | 0.00175 / 0.00155 (+12.59%) | 0.00173 / 0.00148 (+16.82%) | 0.00174 / 0.00152 (+14.66%) | pass |
| o21ai_1 | B1 | 0.00154 / 0.00127 (+20.79%) | 0.00154 / 0.00130 (+18.38%) | 0.00154 / 0.00128 (+19.57%) | pass |
| xor2_1 | A | 0.00334 / 0.00310 (+7.57%) | 0.00331 / 0.00294 (+12.47%) | 0.00332 / 0.00302 (+9.95%) | pass |
| xor2_1 | B | 0.00291 / 0.00307 (-5.25%) | 0.00294 / 0.00250 (+17.69%) | 0.00292 / 0.00278 (+5.06%) | pass |
| mux2_1 | A0 | 0.00096 / 0.00078 (+22.73%) | 0.00096 / 0.00080 (+19.80%) | 0.00096 / 0.00079 (+21.24%) | pass |
| mux2_1 | A1 | 0.00096 / 0.00078 (+22.70%) | 0.00096 / 0.00080 (+19.80%) | 0.00096 / 0.00079 (+21.23%) | pass |
| mux2_1 | S | 0.00186 / 0.00152 (+22.31%) | 0.00185 / 0.00161 (+14.33%) | 0.00185 / 0.00157 (+18.20%) | pass |
| clkbuf_4 | A | 0.00148 / 0.00136 (+8.84%) | 0.00148 / 0.00116 (+27.71%) | 0.00148 / 0.00126 (+17.52%) | pass |
| nand2_1 | A | 0.00180 / 0.00157 (+15.01%) | 0.00180 / 0.00148 (+21.82%) | 0.00180 / 0.00152 (+18.32%) | pass |
| nand2_1 | B | 0.00175 / 0.00153 (+14.42%) | 0.00173 / 0.00149 (+16.45%) | 0.00174 / 0.00151 (+15.42%) | pass |
| nor2_1 | A | 0.00176 / 0.00158 (+11.54%) | 0.00176 / 0.00148 (+18.98%) | 0.00176 / 0.00153 (+15.14%) | pass |
| nor2_1 | B | 0.00180 / 0.00157 (+14.75%) | 0.00180 / 0.00148 (+21.98%) | 0.00180 / 0.00153 (+18.25%) | pass |

max_capacitance / max_transition: largest output transition of a direct run at (max_transition, max_capacitance) = 0.660 (o21ai_1 B1 when !A1&A2) to 1.019 (clkbuf_4 A) x max_transition pass; attributes equal to the largest table index: all.

### Check 4: against the shipped tables (written grid points inside the shipped grid)

| table | median abs error | points | worst point | verdict |
|---|---|---|---|---|
| cell_rise | 8.3% | 1989 | -45.42%: mux2_1 S when A0&!A1 at 0.01 ns/0.0005 pF (268.62 vs 492.14 ps) | pass |
| cell_fall | 27.1% | 1989 | -65.56%: o21ai_1 B1 when A1&A2 at 0.01 ns/0.0005 pF (18.81 vs 54.63 ps) | **FAIL** |
| rise_transition | 12.9% | 1989 | -50.77%: buf_8 A at 0.187 ns/0.0005 pF (23.85 vs 48.44 ps) | pass |
| fall_transition | 25.0% | 1989 | -73.59%: o21ai_1 B1 when A1&A2 at 0.01 ns/0.0005 pF (11.34 vs 42.92 ps) | pass |

Per cell (median abs error): 

| cell | cell_rise | cell_fall | rise_transition | fall_transition | worst point |
|---|---|---|---|---|---|
| inv_2 | 8.2% | 20.4% | 9.2% | 6.4% | -56.01% cell_fall A at 5 ns/0.0005 pF |
| buf_8 | 26.2% | 17.2% | 28.7% | 30.0% | -50.77% rise_transition A at 0.187 ns/0.0005 pF |
| nand3_1 | 4.3% | 26.4% | 15.1% | 24.2% | -56.40% fall_transition C at 0.01 ns/0.0005 pF |
| o21ai_1 | 2.8% | 28.7% | 8.2% | 21.9% | -73.59% fall_transition B1 when A1&A2 at 0.01 ns/0.0005 pF |
| xor2_1 | 9.9% | 21.7% | 10.9% | 25.0% | -55.85% fall_transition A when B at 0.01 ns/0.0005 pF |
| mux2_1 | 14.7% | 39.8% | 14.2% | 38.6% | -60.86% cell_fall A1 when !A0&S at 0.01 ns/0.0005 pF |
| clkbuf_4 | 21.0% | 12.7% | 22.1% | 19.9% | -44.21% rise_transition A at 0.01 ns/0.0005 pF |
| nand2_1 | 7.1% | 24.0% | 9.8% | 20.5% | -50.67% cell_fall A at 5 ns/0.0005 pF |
| nor2_1 | 8.0% | 22.4% | 12.1% | 10.6% | -52.12% cell_fall B at 5 ns/0.0005 pF |

## hdll: wovel_hdll.lib

Verdict: checks 2-3 pass, check 4 **unmet** (UNMET rows below) (check2 pass, check3_sense pass, check3_function pass, check3_pins pass, check3_caps pass, check3_max pass, check4 **FAIL**). 184 decks, 252 s ngspice CPU (their logs), 11 s wall for this run (decks already done in the run folder are read, not rerun).
Grids (library units): inv_2 9x9 (0.01-5 ns, 0.0005-0.2158 pF); buf_8 9x9 (0.01-5 ns, 0.0005-0.8698 pF); nand3_1 9x9 (0.01-5 ns, 0.0005-0.106 pF); o21ai_1 9x9 (0.01-5 ns, 0.0005-0.04706 pF); xor2_1 9x9 (0.01-5 ns, 0.0005-0.04709 pF); mux2_1 9x9 (0.01-5 ns, 0.0005-0.1077 pF); clkbuf_4 9x9 (0.01-5 ns, 0.0005-0.4372 pF); nand2_1 9x9 (0.01-5 ns, 0.0005-0.1069 pF); nor2_1 9x9 (0.01-5 ns, 0.0005-0.04768 pF).

### Check 2: direct runs off the grid (worst per cell and table type)

| cell | arcs | points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| inv_2 | 1 | 15 | +1.46% (1.25 ps, A at 0.03994 ns/0.002574 pF) pass | -2.14% (-14.42 ps, A at 3.91 ns/0.00711 pF) pass | +1.81% (3.45 ps, A at 0.4858 ns/0.00711 pF) pass | +11.96% (1.93 ps, A at 0.03994 ns/0.002574 pF) pass |
| buf_8 | 1 | 15 | -0.72% (-2.22 ps, A at 0.4858 ns/0.01308 pF) pass | -0.44% (-9.26 ps, A at 3.91 ns/0.01308 pF) pass | +0.87% (1.18 ps, A at 3.91 ns/0.01308 pF) pass | +2.46% (1.09 ps, A at 1.242 ns/0.0007796 pF) pass |
| nand3_1 | 3 | 45 | +1.09% (0.88 ps, A at 0.02787 ns/0.0006988 pF) pass | -1.63% (-14.57 ps, A at 3.91 ns/0.005209 pF) pass | +2.35% (2.30 ps, A at 0.4858 ns/0.0006988 pF) pass | +1.95% (37.65 ps, A at 3.91 ns/0.07584 pF) pass |
| o21ai_1 | 5 | 75 | +2.31% (2.32 ps, B1 when A1&A2 at 0.02787 ns/0.0006642 pF) pass | -1.48% (-10.55 ps, B1 when A1&A2 at 3.91 ns/0.003652 pF) pass | +2.17% (2.41 ps, B1 when !A1&A2 at 0.4858 ns/0.0006642 pF) pass | +6.65% (1.14 ps, B1 when A1&A2 at 0.02787 ns/0.0006642 pF) pass |
| xor2_1 | 4 | 60 | -1.45% (-5.79 ps, B when A at 0.4858 ns/0.0006643 pF) pass | -1.39% (-22.07 ps, B when A at 3.91 ns/0.03545 pF) pass | +2.53% (8.29 ps, B when A at 3.91 ns/0.0006643 pF) pass | +3.67% (2.02 ps, B when !A at 1.572 ns/0.0006606 pF) pass |
| mux2_1 | 6 | 90 | -0.73% (-2.39 ps, A0 when !A1&!S at 0.4858 ns/0.0006995 pF) pass | -0.59% (-4.66 ps, S when !A0&A1 at 0.4858 ns/0.0006995 pF) pass | +0.56% (1.64 ps, A0 when A1&!S at 3.91 ns/0.005245 pF) pass | +1.12% (1.29 ps, A1 when !A0&S at 2.193 ns/0.003032 pF) pass |
| clkbuf_4 | 1 | 15 | -0.62% (-8.45 ps, A at 3.91 ns/0.009683 pF) pass | -0.46% (-10.12 ps, A at 3.91 ns/0.009683 pF) pass | +1.47% (0.69 ps, A at 0.4858 ns/0.0007635 pF) pass | -0.68% (-0.82 ps, A at 3.91 ns/0.009683 pF) pass |
| nand2_1 | 2 | 30 | +1.86% (1.35 ps, A at 0.02787 ns/0.0006992 pF) pass | -1.72% (-14.27 ps, A at 3.91 ns/0.005228 pF) pass | +2.26% (2.17 ps, B at 0.4858 ns/0.0006992 pF) pass | +1.89% (22.29 ps, A at 2.177 ns/0.07076 pF) pass |
| nor2_1 | 2 | 30 | +2.83% (4.20 ps, B at 0.02787 ns/0.0006648 pF) pass | -2.17% (-1.31 ps, B at 0.1086 ns/0.002041 pF) pass | +1.85% (6.21 ps, A at 3.91 ns/0.0006648 pF) pass | +9.42% (1.23 ps, B at 0.02787 ns/0.0006648 pF) pass |

### Check 3

timing_sense, when and sdf_cond: 25 groups, all agree with the simulated direction; function at the simulated rows pass; pin directions and pg_pins against the netlist and LEF pass.

Pin capacitance, written (charge method) against the second method (R = 50 kohm step against 9 reference capacitors):

| cell | pin | rise_capacitance lib / second (pF) | fall_capacitance | capacitance | verdict |
|---|---|---|---|---|---|
| inv_2 | A | 0.00385 / 0.00343 (+12.35%) | 0.00385 / 0.00312 (+23.30%) | 0.00385 / 0.00328 (+17.57%) | pass |
| buf_8 | A | 0.00578 / 0.00514 (+12.38%) | 0.00578 / 0.00469 (+23.06%) | 0.00578 / 0.00492 (+17.47%) | pass |
| nand3_1 | A | 0.00193 / 0.00171 (+12.32%) | 0.00193 / 0.00155 (+24.15%) | 0.00193 / 0.00163 (+17.94%) | pass |
| nand3_1 | B | 0.00187 / 0.00168 (+11.53%) | 0.00185 / 0.00156 (+18.74%) | 0.00186 / 0.00162 (+15.00%) | pass |
| nand3_1 | C | 0.00187 / 0.00168 (+11.02%) | 0.00185 / 0.00156 (+18.20%) | 0.00186 / 0.00162 (+14.48%) | pass |
| o21ai_1 | A1 | 0.00182 / 0.00171 (+6.98%) | 0.00181 / 0.00156 (+16.04%) | 0.00182 / 0.00163 (+11.30%) | pass |
| o21ai_1 | A2 | 0.00187 / 0.00171 (+9.61%) | 0.00185 / 0.00156 (+19.00%) | 0.00186 / 0.00163 (+14.08%) | pass |
| o21ai_1 | B1 | 0.00162 / 0.00136 (+18.86%) | 0.00162 / 0.00135 (+19.45%) | 0.00162 / 0.00136 (+19.15%) | pass |
| xor2_1 | A | 0.00358 / 0.00341 (+4.95%) | 0.00355 / 0.00310 (+14.52%) | 0.00356 / 0.00326 (+9.51%) | pass |
| xor2_1 | B | 0.00315 / 0.00337 (-6.54%) | 0.00318 / 0.00266 (+19.91%) | 0.00317 / 0.00301 (+5.12%) | pass |
| mux2_1 | A0 | 0.00101 / 0.00085 (+18.70%) | 0.00101 / 0.00084 (+21.34%) | 0.00101 / 0.00085 (+20.01%) | pass |
| mux2_1 | A1 | 0.00101 / 0.00085 (+18.67%) | 0.00101 / 0.00084 (+21.35%) | 0.00101 / 0.00085 (+19.99%) | pass |
| mux2_1 | S | 0.00197 / 0.00166 (+18.64%) | 0.00196 / 0.00168 (+16.18%) | 0.00196 / 0.00167 (+17.40%) | pass |
| clkbuf_4 | A | 0.00160 / 0.00151 (+5.89%) | 0.00160 / 0.00124 (+29.42%) | 0.00160 / 0.00138 (+16.48%) | pass |
| nand2_1 | A | 0.00193 / 0.00172 (+12.16%) | 0.00192 / 0.00156 (+23.74%) | 0.00193 / 0.00164 (+17.66%) | pass |
| nand2_1 | B | 0.00187 / 0.00168 (+11.29%) | 0.00185 / 0.00156 (+18.62%) | 0.00186 / 0.00162 (+14.82%) | pass |
| nor2_1 | A | 0.00188 / 0.00173 (+8.76%) | 0.00188 / 0.00155 (+20.87%) | 0.00188 / 0.00164 (+14.49%) | pass |
| nor2_1 | B | 0.00193 / 0.00172 (+12.05%) | 0.00192 / 0.00155 (+23.91%) | 0.00193 / 0.00164 (+17.68%) | pass |

max_capacitance / max_transition: largest output transition of a direct run at (max_transition, max_capacitance) = 0.717 (o21ai_1 B1 when !A1&A2) to 1.015 (clkbuf_4 A) x max_transition pass; attributes equal to the largest table index: all.

### Check 4: against the shipped tables (written grid points inside the shipped grid)

| table | median abs error | points | worst point | verdict |
|---|---|---|---|---|
| cell_rise | 10.3% | 2007 | -42.73%: mux2_1 S when A0&!A1 at 0.01 ns/0.0005 pF (286.47 vs 500.25 ps) | pass |
| cell_fall | 25.2% | 2007 | -54.13%: mux2_1 A1 when !A0&S at 0.01 ns/0.0005 pF (481.17 vs 1048.98 ps) | **FAIL** |
| rise_transition | 16.6% | 2007 | -50.72%: buf_8 A at 0.01 ns/0.0005 pF (26.58 vs 53.95 ps) | pass |
| fall_transition | 26.2% | 2007 | -60.51%: nand3_1 A at 0.0777 ns/0.0005 pF (29.19 vs 73.92 ps) | **FAIL** |

Per cell (median abs error): 

| cell | cell_rise | cell_fall | rise_transition | fall_transition | worst point |
|---|---|---|---|---|---|
| inv_2 | 9.9% | 20.2% | 13.4% | 10.0% | -52.18% cell_fall A at 5 ns/0.0005 pF |
| buf_8 | 24.2% | 15.7% | 25.9% | 29.9% | -50.72% rise_transition A at 0.01 ns/0.0005 pF |
| nand3_1 | 5.4% | 26.5% | 14.2% | 24.1% | -60.51% fall_transition A at 0.0777 ns/0.0005 pF |
| o21ai_1 | 5.1% | 24.6% | 11.4% | 20.3% | -58.45% fall_transition B1 when A1&A2 at 0.01 ns/0.0005 pF |
| xor2_1 | 12.0% | 21.4% | 15.1% | 26.8% | -58.02% fall_transition A when B at 0.0777 ns/0.0005 pF |
| mux2_1 | 17.4% | 40.5% | 24.3% | 42.8% | -54.13% cell_fall A1 when !A0&S at 0.01 ns/0.0005 pF |
| clkbuf_4 | 18.2% | 9.4% | 16.6% | 20.4% | -41.97% rise_transition A at 0.01 ns/0.0005 pF |
| nand2_1 | 8.5% | 23.3% | 15.0% | 22.4% | -53.56% fall_transition B at 0.01 ns/0.0005 pF |
| nor2_1 | 7.2% | 20.6% | 13.8% | 12.2% | -50.19% fall_transition B at 0.01 ns/0.0005 pF |

### UNMET rows (check 4)

| written hd Liberty cell_fall vs the shipped tables, median abs error | 8 | 27.1 % over 1989 points (worst -65.56%, o21ai_1 B1 when A1&A2) | 25 % |
| written hdll Liberty cell_fall vs the shipped tables, median abs error | 8 | 25.2 % over 2007 points (worst -54.13%, mux2_1 A1 when !A0&S) | 25 % |
| written hdll Liberty fall_transition vs the shipped tables, median abs error | 8 | 26.2 % over 2007 points (worst -60.51%, nand3_1 A) | 25 % |

## Characterisation (bin/wovel characterize)

- wovel_hd.lib (hd): grid 9x9 (input transitions x loads), 700 decks, 788 s ngspice CPU, 122 s wall.
- wovel_hdll.lib (hdll): grid 9x9 (input transitions x loads), 700 decks, 698 s ngspice CPU, 107 s wall.

## Checks 1 and 5: mapping, sta and whole timed paths

### Timed paths: adder8.v on wovel_hd.lib (hd)

Yosys/ABC mapped adder8 onto 41 cells (area 240.230400): 2 inv_2, 17 nand2_1, 1 nand3_1, 1 nor2_1, 4 o21ai_1, 16 xor2_1; no Yosys or sta warning. Output load 4 x sky130_fd_sc_hd__inv_2 input (0.0144 pF) per output port; gate |ngspice - sta| / sta <= 10.0 %.

| transition (ns) | path | edges | cells | sta (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| 0.05 | cin -> s[7] | rise -> rise | 13 | 3.4350 | 3.2577 | -5.2% | pass |
| 0.05 | cin -> cout | rise -> rise | 14 | 3.0232 | 2.8906 | -4.4% | pass |
| 0.05 | cin -> s[6] | rise -> rise | 12 | 2.8731 | 2.7226 | -5.2% | pass |
| 0.2 | a[0] -> s[7] | rise -> rise | 13 | 3.5047 | 3.3125 | -5.5% | pass |
| 0.2 | a[0] -> cout | rise -> rise | 14 | 3.0929 | 2.9452 | -4.8% | pass |
| 0.2 | a[0] -> s[6] | rise -> rise | 12 | 2.9431 | 2.7774 | -5.6% | pass |
| 0.8 | a[1] -> s[7] | fall -> rise | 12 | 3.8984 | 3.7265 | -4.4% | pass |
| 0.8 | a[1] -> cout | fall -> rise | 13 | 3.4939 | 3.3591 | -3.9% | pass |
| 0.8 | a[1] -> s[6] | fall -> rise | 11 | 3.3392 | 3.1914 | -4.4% | pass |

Times: Yosys 0.1 s, sta 0.2 s, DC arcs 0.1 s, ngspice 5.6 s wall (16.2 s CPU), total 6.1 s.

### Timed paths: adder8.v on wovel_hdll.lib (hdll)

Yosys/ABC mapped adder8 onto 41 cells (area 291.529600): 2 inv_2, 17 nand2_1, 1 nand3_1, 1 nor2_1, 4 o21ai_1, 16 xor2_1; no Yosys or sta warning. Output load 4 x sky130_fd_sc_hdll__inv_2 input (0.0154 pF) per output port; gate |ngspice - sta| / sta <= 10.0 %.

| transition (ns) | path | edges | cells | sta (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| 0.05 | cin -> s[7] | rise -> rise | 13 | 4.1228 | 3.931 | -4.7% | pass |
| 0.05 | cin -> cout | rise -> rise | 14 | 3.6094 | 3.4538 | -4.3% | pass |
| 0.05 | cin -> s[6] | rise -> rise | 12 | 3.4489 | 3.2818 | -4.8% | pass |
| 0.2 | a[0] -> s[7] | rise -> rise | 13 | 4.1716 | 3.9675 | -4.9% | pass |
| 0.2 | a[0] -> cout | rise -> rise | 14 | 3.6582 | 3.4902 | -4.6% | pass |
| 0.2 | a[0] -> s[6] | rise -> rise | 12 | 3.4977 | 3.3185 | -5.1% | pass |
| 0.8 | a[1] -> s[7] | fall -> rise | 12 | 4.4559 | 4.2878 | -3.8% | pass |
| 0.8 | a[1] -> cout | fall -> rise | 13 | 3.9424 | 3.8105 | -3.3% | pass |
| 0.8 | a[1] -> s[6] | fall -> rise | 11 | 3.7839 | 3.6389 | -3.8% | pass |

Times: Yosys 0.1 s, sta 0.2 s, DC arcs 0.1 s, ngspice 7.3 s wall (20.2 s CPU), total 7.8 s.

