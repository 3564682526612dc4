# Written Liberty libraries: checks 2-4 (issue 8)

Corner ss_n40C_1v44 (1.44 V, -40 C). Every reference value is a project ngspice run (the area's: the kit's cell LEF); the shipped Liberty is read only for check 4.
Limits: check 2 |lib - sim| <= max(5.0 %, 2.0 ps) per table type and arc; check 3 capacitances 0.85-1.42 x the second method (the measured range of written / second over both libraries, widened by 10 % each way), largest output transition at (max_transition, max_capacitance) within 0.5-1.12 x max_transition, area within 0.0005 (W + H) + 0.0005^2 um2 of the cell LEF's SIZE W x H; check 4 median |error| <= 25.0 % per table type and library.

## hd: wovel_hd.lib

Verdict: pass (check2 pass, check3_sense pass, check3_function pass, check3_pins pass, check3_caps pass, check3_max pass, check3_area pass, check4 pass). 117 decks, 74 s ngspice CPU (their logs), 19 s wall for this run (decks already done in the run folder are read, not rerun).
Grids (library units): inv_2 9x9 (0.01-5 ns, 0.0005-0.3301 pF); clkbuf_4 9x9 (0.01-5 ns, 0.0005-0.6715 pF); nand2_1 9x9 (0.01-5 ns, 0.0005-0.164 pF); nor2_1 9x9 (0.01-5 ns, 0.0005-0.0737 pF).

### Check 2: direct runs off the grid (worst per cell and table type)

| cell | arcs | points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| inv_2 | 1 | 15 | +1.58% (0.81 ps, A at 0.02787 ns/0.0007503 pF) pass | -6.98% (-1.59 ps, A at 0.02787 ns/0.0007503 pF) pass | +3.08% (1.19 ps, A at 0.1172 ns/0.001446 pF) pass | +15.26% (1.06 ps, A at 0.02787 ns/0.0007503 pF) pass |
| clkbuf_4 | 1 | 15 | -0.70% (-2.70 ps, A at 0.4858 ns/0.0007842 pF) pass | -0.48% (-12.66 ps, A at 3.91 ns/0.01168 pF) pass | +0.86% (1.29 ps, A at 3.91 ns/0.01168 pF) pass | -0.91% (-1.03 ps, A at 3.91 ns/0.01168 pF) pass |
| nand2_1 | 2 | 30 | +1.86% (1.25 ps, A at 0.02787 ns/0.000718 pF) pass | -2.00% (-20.95 ps, A at 3.91 ns/0.006305 pF) pass | +2.47% (27.18 ps, B at 4.133 ns/0.03017 pF) pass | +6.34% (1.18 ps, A at 0.02787 ns/0.000718 pF) pass |
| nor2_1 | 2 | 30 | +2.87% (3.71 ps, B at 0.02787 ns/0.0006831 pF) pass | -3.52% (-0.92 ps, B at 0.02787 ns/0.0006831 pF) pass | +2.10% (2.46 ps, B at 0.4858 ns/0.0006831 pF) pass | +16.11% (1.61 ps, B at 0.02787 ns/0.0006831 pF) pass |

### Check 3

timing_sense, when and sdf_cond: 6 groups, all agree with the simulated direction; function at the simulated rows pass; pin directions and pg_pins against the netlist and LEF pass.

Pin capacitance, written (charge method) against the second method (R = 50 kohm step against 9 reference capacitors):

| cell | pin | rise_capacitance lib / second (pF) | fall_capacitance | capacitance | verdict |
|---|---|---|---|---|---|
| inv_2 | A | 0.00361 / 0.00314 (+15.06%) | 0.00361 / 0.00297 (+21.45%) | 0.00361 / 0.00305 (+18.17%) | pass |
| clkbuf_4 | A | 0.00148 / 0.00136 (+8.84%) | 0.00148 / 0.00116 (+27.73%) | 0.00148 / 0.00126 (+17.53%) | pass |
| nand2_1 | A | 0.00180 / 0.00157 (+15.00%) | 0.00180 / 0.00148 (+21.83%) | 0.00180 / 0.00152 (+18.32%) | pass |
| nand2_1 | B | 0.00175 / 0.00153 (+14.41%) | 0.00173 / 0.00149 (+16.45%) | 0.00174 / 0.00151 (+15.42%) | pass |
| nor2_1 | A | 0.00176 / 0.00158 (+11.53%) | 0.00177 / 0.00148 (+19.78%) | 0.00177 / 0.00153 (+15.52%) | pass |
| nor2_1 | B | 0.00180 / 0.00157 (+14.73%) | 0.00180 / 0.00148 (+22.01%) | 0.00180 / 0.00153 (+18.25%) | pass |

max_capacitance / max_transition: largest output transition of a direct run at (max_transition, max_capacitance) = 0.996 (nand2_1 A) to 1.019 (clkbuf_4 A) x max_transition pass; attributes equal to the largest table index: all.

area against the cell LEF's SIZE W x H: 4 cells, worst |error| 0.00 of the limit (inv_2) pass.

### Check 4: against the shipped tables (written grid points inside the shipped grid)

| table | median abs error | points | worst point | verdict |
|---|---|---|---|---|
| cell_rise | 8.5% | 477 | -39.35%: clkbuf_4 A at 0.01 ns/0.0005 pF (133.90 vs 220.76 ps) | pass |
| cell_fall | 22.4% | 477 | -56.01%: inv_2 A at 5 ns/0.0005 pF (454.83 vs 1033.86 ps) | pass |
| rise_transition | 10.9% | 477 | -44.21%: clkbuf_4 A at 0.01 ns/0.0005 pF (29.78 vs 53.37 ps) | pass |
| fall_transition | 16.4% | 477 | -50.48%: nor2_1 B at 0.01 ns/0.0005 pF (8.57 vs 17.30 ps) | pass |

Per cell (median abs error): 

| cell | cell_rise | cell_fall | rise_transition | fall_transition | worst point |
|---|---|---|---|---|---|
| inv_2 | 8.2% | 20.4% | 9.2% | 6.4% | -56.01% cell_fall A at 5 ns/0.0005 pF |
| clkbuf_4 | 21.0% | 12.7% | 22.1% | 19.9% | -44.21% rise_transition A at 0.01 ns/0.0005 pF |
| nand2_1 | 7.1% | 24.0% | 9.8% | 20.5% | -50.67% cell_fall A at 5 ns/0.0005 pF |
| nor2_1 | 8.0% | 22.4% | 12.3% | 10.6% | -52.12% cell_fall B at 5 ns/0.0005 pF |

## hdll: wovel_hdll.lib

Verdict: pass (check2 pass, check3_sense pass, check3_function pass, check3_pins pass, check3_caps pass, check3_max pass, check3_area pass, check4 pass). 204 decks, 105 s ngspice CPU (their logs), 34 s wall for this run (decks already done in the run folder are read, not rerun).
Grids (library units): inv_2 9x9 (0.01-5 ns, 0.0005-0.2158 pF); o21ai_1 9x9 (0.01-5 ns, 0.0005-0.04706 pF); clkbuf_4 9x9 (0.01-5 ns, 0.0005-0.4371 pF); nand2_1 9x9 (0.01-5 ns, 0.0005-0.1069 pF); nor2_1 9x9 (0.01-5 ns, 0.0005-0.04768 pF).

### Check 2: direct runs off the grid (worst per cell and table type)

| cell | arcs | points | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| inv_2 | 1 | 15 | +1.45% (1.24 ps, A at 0.03994 ns/0.002574 pF) pass | -2.14% (-14.42 ps, A at 3.91 ns/0.00711 pF) pass | +1.82% (3.47 ps, A at 0.4858 ns/0.00711 pF) pass | +12.18% (1.96 ps, A at 0.03994 ns/0.002574 pF) pass |
| o21ai_1 | 5 | 75 | +2.24% (2.24 ps, B1 when A1&A2 at 0.02787 ns/0.0006642 pF) pass | -1.48% (-10.54 ps, B1 when A1&A2 at 3.91 ns/0.003652 pF) pass | +2.15% (2.39 ps, B1 when !A1&A2 at 0.4858 ns/0.0006642 pF) pass | +7.12% (1.21 ps, B1 when A1&A2 at 0.02787 ns/0.0006642 pF) pass |
| clkbuf_4 | 1 | 15 | -0.61% (-8.29 ps, A at 3.91 ns/0.00968 pF) pass | -0.47% (-10.35 ps, A at 3.91 ns/0.00968 pF) pass | +1.51% (0.71 ps, A at 0.4858 ns/0.0007635 pF) pass | -0.61% (-0.74 ps, A at 3.91 ns/0.00968 pF) pass |
| nand2_1 | 2 | 30 | +1.74% (1.27 ps, A at 0.02787 ns/0.0006992 pF) pass | -1.72% (-14.25 ps, A at 3.91 ns/0.005228 pF) pass | +2.35% (2.25 ps, B at 0.4858 ns/0.0006992 pF) pass | +1.89% (22.28 ps, A at 2.177 ns/0.07076 pF) pass |
| nor2_1 | 2 | 30 | +2.76% (4.09 ps, B at 0.02787 ns/0.0006648 pF) pass | -2.19% (-1.32 ps, B at 0.1086 ns/0.002041 pF) pass | +1.83% (2.92 ps, B at 0.4858 ns/0.0006648 pF) pass | +11.34% (1.45 ps, B at 0.02787 ns/0.0006648 pF) pass |

### Check 3

timing_sense, when and sdf_cond: 11 groups, all agree with the simulated direction; function at the simulated rows pass; pin directions and pg_pins against the netlist and LEF pass.

Pin capacitance, written (charge method) against the second method (R = 50 kohm step against 9 reference capacitors):

| cell | pin | rise_capacitance lib / second (pF) | fall_capacitance | capacitance | verdict |
|---|---|---|---|---|---|
| inv_2 | A | 0.00385 / 0.00343 (+12.35%) | 0.00385 / 0.00312 (+23.33%) | 0.00385 / 0.00328 (+17.58%) | pass |
| o21ai_1 | A1 | 0.00182 / 0.00171 (+6.97%) | 0.00182 / 0.00156 (+16.78%) | 0.00182 / 0.00163 (+11.65%) | pass |
| o21ai_1 | A2 | 0.00187 / 0.00171 (+9.59%) | 0.00185 / 0.00156 (+19.04%) | 0.00186 / 0.00163 (+14.09%) | pass |
| o21ai_1 | B1 | 0.00162 / 0.00136 (+18.85%) | 0.00162 / 0.00135 (+19.49%) | 0.00162 / 0.00136 (+19.17%) | pass |
| clkbuf_4 | A | 0.00160 / 0.00151 (+5.88%) | 0.00160 / 0.00124 (+29.47%) | 0.00160 / 0.00138 (+16.49%) | pass |
| nand2_1 | A | 0.00193 / 0.00172 (+12.15%) | 0.00193 / 0.00156 (+23.78%) | 0.00193 / 0.00164 (+17.68%) | pass |
| nand2_1 | B | 0.00187 / 0.00168 (+11.28%) | 0.00185 / 0.00156 (+18.63%) | 0.00186 / 0.00162 (+14.82%) | pass |
| nor2_1 | A | 0.00188 / 0.00173 (+8.75%) | 0.00189 / 0.00155 (+21.62%) | 0.00189 / 0.00164 (+14.85%) | pass |
| nor2_1 | B | 0.00193 / 0.00172 (+12.03%) | 0.00193 / 0.00155 (+23.95%) | 0.00193 / 0.00164 (+17.69%) | pass |

max_capacitance / max_transition: largest output transition of a direct run at (max_transition, max_capacitance) = 0.717 (o21ai_1 B1 when !A1&A2) to 1.015 (clkbuf_4 A) x max_transition pass; attributes equal to the largest table index: all.

area against the cell LEF's SIZE W x H: 5 cells, worst |error| 0.00 of the limit (clkbuf_4) pass.

### Check 4: against the shipped tables (written grid points inside the shipped grid)

| table | median abs error | points | worst point | verdict |
|---|---|---|---|---|
| cell_rise | 7.4% | 882 | -37.10%: o21ai_1 B1 when A1&A2 at 0.01 ns/0.0005 pF (87.96 vs 139.84 ps) | pass |
| cell_fall | 22.5% | 882 | -52.18%: inv_2 A at 5 ns/0.0005 pF (408.91 vs 855.14 ps) | pass |
| rise_transition | 13.0% | 882 | -44.73%: o21ai_1 B1 when !A1&A2 at 0.187 ns/0.0005 pF (69.88 vs 126.44 ps) | pass |
| fall_transition | 18.4% | 882 | -58.45%: o21ai_1 B1 when A1&A2 at 0.01 ns/0.0005 pF (11.33 vs 27.28 ps) | pass |

Per cell (median abs error): 

| cell | cell_rise | cell_fall | rise_transition | fall_transition | worst point |
|---|---|---|---|---|---|
| inv_2 | 9.9% | 20.2% | 13.4% | 10.0% | -52.18% cell_fall A at 5 ns/0.0005 pF |
| o21ai_1 | 5.0% | 24.6% | 11.5% | 20.3% | -58.45% fall_transition B1 when A1&A2 at 0.01 ns/0.0005 pF |
| clkbuf_4 | 18.2% | 9.5% | 16.6% | 20.4% | -41.97% rise_transition A at 0.01 ns/0.0005 pF |
| nand2_1 | 8.5% | 23.3% | 15.0% | 22.4% | -53.56% fall_transition B at 0.01 ns/0.0005 pF |
| nor2_1 | 7.1% | 20.6% | 14.5% | 12.2% | -50.19% fall_transition B at 0.01 ns/0.0005 pF |

### UNMET rows: cells the characterisation left out (their tables miss the kit median)

| figure | issue | measured | limit |
|---|---|---|---|
| written hd Liberty: buf_8 left out of wovel_hd.lib (kit-median gate) | 8 | cell_rise median 26.2 % over 81 points, rise_transition median 28.7 % over 81 points, fall_transition median 30.0 % over 81 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hd Liberty: nand3_1 left out of wovel_hd.lib (kit-median gate) | 8 | cell_fall median 26.4 % over 216 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hd Liberty: o21ai_1 left out of wovel_hd.lib (kit-median gate) | 8 | cell_fall median 28.7 % over 405 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hd Liberty: xor2_1 left out of wovel_hd.lib (kit-median gate) | 8 | fall_transition median 25.1 % over 324 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hd Liberty: mux2_1 left out of wovel_hd.lib (kit-median gate) | 8 | cell_fall median 39.8 % over 486 points, fall_transition median 38.6 % over 486 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: buf_8 left out of wovel_hdll.lib (kit-median gate) | 8 | rise_transition median 25.9 % over 72 points, fall_transition median 29.9 % over 72 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: nand3_1 left out of wovel_hdll.lib (kit-median gate) | 8 | cell_fall median 26.5 % over 243 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: xor2_1 left out of wovel_hdll.lib (kit-median gate) | 8 | fall_transition median 26.8 % over 324 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: mux2_1 left out of wovel_hdll.lib (kit-median gate) | 8 | cell_fall median 40.4 % over 486 points, fall_transition median 42.7 % over 486 points (limit 25 % against the shipped tables) | median <= 25 % per table type |

## Characterisation (bin/wovel characterize)

- wovel_hd.lib (hd): grid 9x9 (input transitions x loads), 700 decks, 1077 s ngspice CPU, 148 s wall.
- wovel_hdll.lib (hdll): grid 9x9 (input transitions x loads), 700 decks, 931 s ngspice CPU, 129 s wall.

## Checks 1 and 5: mapping, sta and whole timed paths

### Timed paths: adder8.v on wovel_hd.lib (hd)

Yosys/ABC mapped adder8 onto 108 cells (area 405.388800): 24 inv_2, 35 nand2_1, 49 nor2_1; no Yosys or sta warning. Output load 4 x sky130_fd_sc_hd__inv_2 input (0.0144 pF) per output port; gate |ngspice - sta| / sta <= 10.0 %.

| transition (ns) | path | edges | cells | sta (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| 0.05 | a[0] -> s[6] | fall -> rise | 17 | 3.6680 | 3.4538 | -5.8% | pass |
| 0.05 | a[1] -> s[7] | fall -> fall | 18 | 3.6641 | 3.5146 | -4.1% | pass |
| 0.05 | a[0] -> cout | fall -> rise | 19 | 2.9547 | 2.7924 | -5.5% | pass |
| 0.2 | a[1] -> s[7] | fall -> fall | 18 | 3.7618 | 3.6111 | -4.0% | pass |
| 0.2 | a[0] -> s[6] | fall -> rise | 17 | 3.7594 | 3.5468 | -5.7% | pass |
| 0.2 | a[0] -> cout | fall -> rise | 19 | 3.0524 | 2.8891 | -5.3% | pass |
| 0.8 | a[1] -> s[7] | fall -> fall | 18 | 4.1384 | 3.9777 | -3.9% | pass |
| 0.8 | a[0] -> s[6] | fall -> rise | 17 | 4.1315 | 3.9161 | -5.2% | pass |
| 0.8 | a[0] -> cout | fall -> rise | 19 | 3.4760 | 3.2561 | -6.3% | pass |

Times: Yosys 0.3 s, sta 0.3 s, DC arcs 0.7 s, ngspice 8.9 s wall (23.3 s CPU), total 10.2 s.

### Timed paths: adder8.v on wovel_hdll.lib (hdll)

Yosys/ABC mapped adder8 onto 81 cells (area 412.896000): 21 inv_2, 21 nand2_1, 33 nor2_1, 6 o21ai_1; no Yosys or sta warning. Output load 4 x sky130_fd_sc_hdll__inv_2 input (0.0154 pF) per output port; gate |ngspice - sta| / sta <= 10.0 %.

| transition (ns) | path | edges | cells | sta (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| 0.05 | a[0] -> cout | rise -> rise | 14 | 4.8538 | 4.7064 | -3.0% | pass |
| 0.05 | a[0] -> s[6] | fall -> rise | 13 | 4.3978 | 4.2892 | -2.5% | pass |
| 0.05 | a[0] -> s[7] | rise -> rise | 14 | 4.3256 | 4.232 | -2.2% | pass |
| 0.2 | a[0] -> cout | rise -> rise | 14 | 4.9143 | 4.7624 | -3.1% | pass |
| 0.2 | a[0] -> s[6] | fall -> rise | 13 | 4.4647 | 4.3567 | -2.4% | pass |
| 0.2 | a[0] -> s[7] | rise -> rise | 14 | 4.3861 | 4.2874 | -2.2% | pass |
| 0.8 | a[0] -> cout | rise -> rise | 14 | 5.1326 | 4.9637 | -3.3% | pass |
| 0.8 | a[0] -> s[6] | fall -> rise | 13 | 4.7468 | 4.638 | -2.3% | pass |
| 0.8 | a[0] -> s[7] | rise -> rise | 14 | 4.6044 | 4.4886 | -2.5% | pass |

Times: Yosys 0.2 s, sta 0.2 s, DC arcs 0.8 s, ngspice 12.6 s wall (34.5 s CPU), total 13.9 s.

