# Every driver (issue 7)

Written by `bin/wovel signoff -drivers_report` (grid `all`) at ss_n40C_1v44
(1.44 V, -40 C), ngspice 45, OpenSTA 3.1.0. Each deck: the arc's pin ramps (rise, then fall),
its other inputs tied to their rails as the arc says, inv_2 of the same library at every
sink; on a bus the quiet lines held by inv_2 (input at VDD). Gates: delay and slew, reduced vs
full, max(5 %, 2 ps) per sink and edge; sta's wire delay (the kit's Liberty of the driver)
vs the full ngspice run, max(10 %, 2 ps).

## Pair check (`bin/wovel cells`)

Found in the Liberty / transistor netlist / cell LEF of each library; pin directions from the
netlist's structure and the LEF, the Liberty checked against them (supplies: VPWR VPB power, VGND VNB ground).

| cell | hd | hdll | signal pins | result |
|---|---|---|---|---|
| inv_2 | liberty / netlist / lef | liberty / netlist / lef | A input, Y output | pair complete, directions agree |
| buf_8 | liberty / netlist / lef | liberty / netlist / lef | A input, X output | pair complete, directions agree |
| nand3_1 | liberty / netlist / lef | liberty / netlist / lef | A input, B input, C input, Y output | pair complete, directions agree |
| o21ai_1 | liberty / netlist / lef | liberty / netlist / lef | A1 input, A2 input, B1 input, Y output | pair complete, directions agree |
| xor2_1 | liberty / netlist / lef | liberty / netlist / lef | A input, B input, X output | pair complete, directions agree |
| mux2_1 | liberty / netlist / lef | liberty / netlist / lef | A0 input, A1 input, S input, X output | pair complete, directions agree |
| clkbuf_4 | liberty / netlist / lef | liberty / netlist / lef | A input, X output | pair complete, directions agree |
| nand2_1 | liberty / netlist / lef | liberty / netlist / lef | A input, B input, Y output | pair complete, directions agree |
| nor2_1 | liberty / netlist / lef | liberty / netlist / lef | A input, B input, Y output | pair complete, directions agree |

A real hd cell that hdll lacks is reported by name (tests/cells.test: sky130_fd_sc_hd__a2111o_1, missing in all three hdll views).

## Functions and arcs from the DC runs

Every input combination simulated at the corner (one .op per cell); output levels within 0.1 VDD of a rail.
Arcs: pin, sense (+ positive_unate, - negative_unate) and the side inputs that sensitise it.

| cell | function (hd = hdll) | arcs | vs shipped hd and hdll |
|---|---|---|---|
| inv_2 | `(!A)` | A- | agree |
| buf_8 | `(A)` | A+ | agree |
| nand3_1 | `(!A) \| (!B) \| (!C)` | A- (B&C), B- (A&C), C- (A&B) | agree |
| o21ai_1 | `(!A1&!A2) \| (!B1)` | A1- (!A2&B1), A2- (!A1&B1), B1- (!A1&A2), B1- (A1&!A2), B1- (A1&A2) | agree |
| xor2_1 | `(A&!B) \| (!A&B)` | A+ (!B), A- (B), B+ (!A), B- (A) | agree |
| mux2_1 | `(A0&!S) \| (A1&S)` | A0+ (!A1&!S), A0+ (A1&!S), A1+ (!A0&S), A1+ (A0&S), S+ (!A0&A1), S- (A0&!A1) | agree |
| clkbuf_4 | `(A)` | A+ | agree |
| nand2_1 | `(!A) \| (!B)` | A- (B), B- (A) | agree |
| nor2_1 | `(!A&!B)` | A- (!B), B- (!A) | agree |

## Grid: worst per cell and family

Worst over every arc, net, transition, sink and edge run; reduced = both reduced decks (SPICE- and SPEF-read).

The sta column covers the RC trees (tree, line, ladder): on the meshes sta drops the loop resistors and on the
nets with inductors the inductors, so there it is no reference (rows of UNMET.md, issue 6).

| cell | family | arcs | decks | worst delay, reduced vs full | worst slew, reduced vs full | worst sta wire delay vs ngspice (RC trees) |
|---|---|---|---|---|---|---|
| inv_2 | hd | 1 | 78 | +1.66 % (+49 ps) mesh_long A fall 0.05 ns | -0.612 % (-22.9 ps) mesh_long A fall 0.8 ns | -4.17 % (-17.4 ps) line A fall 0.05 ns |
| inv_2 | hdll | 1 | 78 | +1.66 % (+49 ps) mesh_long A fall 0.05 ns | -0.624 % (-31.1 ps) mesh_long A fall 0.8 ns | -4.34 % (-18.1 ps) line A fall 0.05 ns |
| buf_8 | hd | 1 | 78 | +4.24 % (+46 ps) mesh_long A fall 0.05 ns | -4.11 % (-42.3 ps) mesh_long A fall 0.8 ns | +10 % (+5.36 ps) tree A fall 0.8 ns, 1 of 30 unmet |
| buf_8 | hdll | 1 | 78 | +4.07 % (+45.9 ps) mesh_long A fall 0.05 ns | -4.1 % (-56.3 ps) mesh_long A fall 0.8 ns | +7.47 % (+4 ps) tree A fall 0.8 ns |
| nand3_1 | hd | 3 | 234 | +0.348 % (+52.3 ps) mesh_long A_B1C1 fall 0.05 ns | -0.104 % (-19.8 ps) mesh_long B_A1C1 fall 0.05 ns | -2.59 % (-3.45 ps) tree A_B1C1 rise 0.8 ns |
| nand3_1 | hdll | 3 | 234 | +0.348 % (+52.3 ps) mesh_long A_B1C1 fall 0.05 ns | -0.104 % (-26.5 ps) mesh_long A_B1C1 fall 0.05 ns | -3.31 % (-4.45 ps) tree A_B1C1 rise 0.8 ns |
| o21ai_1 | hd | 5 | 390 | +0.639 % (+50.2 ps) mesh_long B1_A11A21 fall 0.05 ns | -0.206 % (-20.8 ps) mesh_long B1_A11A21 fall 0.05 ns | -6.69 % (-4.78 ps) tree A2_A10B11 rise 0.05 ns |
| o21ai_1 | hdll | 5 | 390 | +0.639 % (+50.2 ps) mesh_long B1_A11A21 fall 0.05 ns | -0.206 % (-27.7 ps) mesh_long B1_A11A21 fall 0.05 ns | -7.55 % (-5.45 ps) tree A1_A20B11 rise 0.8 ns |
| xor2_1 | hd | 4 | 312 | +0.817 % (+49.3 ps) mesh_long B_A0 fall 0.05 ns | -0.267 % (-19.8 ps) mesh_long A_B0 fall 0.8 ns | -6.69 % (-4.78 ps) tree A_B0 rise 0.2 ns |
| xor2_1 | hdll | 4 | 312 | +0.808 % (+49.2 ps) mesh_long B_A0 fall 0.05 ns | -0.267 % (-26.4 ps) mesh_long A_B0 fall 0.05 ns | -7.56 % (-5.46 ps) tree A_B0 rise 0.2 ns |
| mux2_1 | hd | 6 | 468 | +0.776 % (+49.3 ps) mesh_long A1_A00S1 fall 0.05 ns | -0.266 % (-19.7 ps) mesh_long A0_A10S0 fall 0.8 ns | -2.59 % (-3.44 ps) tree A0_A11S0 rise 0.05 ns |
| mux2_1 | hdll | 6 | 468 | +0.771 % (+49.2 ps) mesh_long A1_A00S1 fall 0.05 ns | -0.267 % (-26.3 ps) mesh_long A0_A10S0 fall 0.05 ns | -3.31 % (-4.44 ps) tree S_A00A11 rise 0.8 ns |
| clkbuf_4 | hd | 1 | 78 | +1.62 % (+47.5 ps) mesh_long A fall 0.05 ns | -0.692 % (-23.5 ps) mesh_long A fall 0.2 ns | -5.03 % (-20.9 ps) line A fall 0.05 ns |
| clkbuf_4 | hdll | 1 | 78 | +1.59 % (+47.5 ps) mesh_long A fall 0.05 ns | -0.7 % (-31.7 ps) mesh_long A fall 0.05 ns | -4.95 % (-20.6 ps) line A fall 0.8 ns |
| nand2_1 | hd | 2 | 156 | +0.499 % (+51.2 ps) mesh_long A_B1 fall 0.05 ns | -0.155 % (-20.4 ps) mesh_long A_B1 fall 0.05 ns | -2.59 % (-3.45 ps) tree A_B1 rise 0.8 ns |
| nand2_1 | hdll | 2 | 156 | +0.499 % (+51.2 ps) mesh_long A_B1 fall 0.05 ns | -0.155 % (-27.3 ps) mesh_long A_B1 fall 0.05 ns | -3.31 % (-4.44 ps) tree A_B1 rise 0.8 ns |
| nor2_1 | hd | 2 | 156 | +0.855 % (+49.3 ps) mesh_long B_A0 fall 0.05 ns | -0.268 % (-19.8 ps) mesh_long B_A0 fall 0.2 ns | -6.69 % (-4.78 ps) tree A_B0 rise 0.8 ns |
| nor2_1 | hdll | 2 | 156 | +0.856 % (+49.3 ps) mesh_long B_A0 fall 0.05 ns | -0.268 % (-26.4 ps) mesh_long B_A0 fall 0.05 ns | -7.56 % (-5.46 ps) tree B_A0 rise 0.2 ns |

reduced_vs_full, hd (all cells, all nets): |relative error| histogram over 8400 values
```
      0..0.001 % | ######################################## 3064
  0.001..0.01  % | ######################################## 2205
   0.01..0.1   % | ######################################## 2543
    0.1..0.5   % | ######################################## 468
    0.5..1     % | ######################################## 90
      1..2     % | ##################                       18
      2..5     % | ############                             12
      5..10    % |                                          0
     10..50    % |                                          0
     50..Inf   % |                                          0
```

reduced_vs_full, hdll (all cells, all nets): |relative error| histogram over 8400 values
```
      0..0.001 % | ######################################## 3051
  0.001..0.01  % | ######################################## 2194
   0.01..0.1   % | ######################################## 2591
    0.1..0.5   % | ######################################## 450
    0.5..1     % | ######################################## 84
      1..2     % | ##################                       18
      2..5     % | ############                             12
      5..10    % |                                          0
     10..50    % |                                          0
     50..Inf   % |                                          0
```

sta_wire_vs_spice, hd (all cells, RC trees): |relative error| histogram over 750 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % | ###########################              27
    0.1..0.5   % | ######################################## 66
    0.5..1     % | ######################################## 164
      1..2     % | ######################################## 199
      2..5     % | ######################################## 211
      5..10    % | ######################################## 82
     10..50    % | #                                        1
     50..Inf   % |                                          0
```

sta_wire_vs_spice, hdll (all cells, RC trees): |relative error| histogram over 750 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % | ######################################## 51
    0.1..0.5   % | ######################################## 69
    0.5..1     % | ######################################## 102
      1..2     % | ######################################## 234
      2..5     % | ######################################## 186
      5..10    % | ######################################## 108
     10..50    % |                                          0
     50..Inf   % |                                          0
```

## The CI sample (`-grid sample`, tests/signoff.test)

inv_2 on every net, transition and family, and these 20 arcs (both edges in every deck),
touching every cell in both libraries, both senses, both senses of each non-unate pin and every net family:

| family | cell | arc (pin, side inputs) | net | transition (ns) |
|---|---|---|---|---|
| hd | buf_8 | A | ladder | 0.05 |
| hd | clkbuf_4 | A | coupled2 | 0.2 |
| hd | nand3_1 | A (B=1 C=1) | line | 0.8 |
| hd | o21ai_1 | B1 (A1=1 A2=0) | rlc_tree | 0.05 |
| hd | xor2_1 | A (B=0) | mesh | 0.2 |
| hd | xor2_1 | B (A=1) | tree | 0.8 |
| hd | mux2_1 | S (A0=0 A1=1) | coupled3 | 0.05 |
| hd | mux2_1 | A1 (A0=0 S=1) | tree | 0.2 |
| hd | nand2_1 | B (A=1) | mesh_long | 0.8 |
| hd | nor2_1 | A (B=0) | line | 0.2 |
| hdll | buf_8 | A | mesh_long | 0.2 |
| hdll | clkbuf_4 | A | tree | 0.8 |
| hdll | nand3_1 | C (A=1 B=1) | rlc_tree | 0.2 |
| hdll | o21ai_1 | A2 (A1=0 B1=1) | coupled2 | 0.8 |
| hdll | xor2_1 | A (B=1) | ladder | 0.05 |
| hdll | xor2_1 | B (A=0) | coupled3 | 0.2 |
| hdll | mux2_1 | S (A0=1 A1=0) | mesh | 0.8 |
| hdll | mux2_1 | A0 (A1=1 S=0) | line | 0.05 |
| hdll | nand2_1 | A (B=1) | tree | 0.05 |
| hdll | nor2_1 | B (A=0) | ladder | 0.8 |

## Settle per arc

Each deck allows the case's settle (sized on inv_2) times the arc's factor: max(1, 1.25 x its slowest
20-80 slew on `tree` at 0.2 ns / inv_2's slowest of either library), measured by the run itself.

| family | cell | arcs | slowest slew on tree (ns) | factor |
|---|---|---|---|---|
| hd | inv_2 | 1 | 3.377 | 1.00 |
| hdll | inv_2 | 1 | 5.153 | 1.25 |
| hd | buf_8 | 1 | 0.904 | 1.00 |
| hd | nand3_1 | 3 | 6.702 - 6.732 | 1.63 |
| hd | o21ai_1 | 5 | 9.887 - 14.828 | 2.40 - 3.60 |
| hd | xor2_1 | 4 | 14.789 - 14.826 | 3.59 - 3.60 |
| hd | mux2_1 | 6 | 6.691 - 6.692 | 1.62 |
| hd | clkbuf_4 | 1 | 1.728 | 1.00 |
| hd | nand2_1 | 2 | 6.694 - 6.710 | 1.62 - 1.63 |
| hd | nor2_1 | 2 | 14.787 | 3.59 |
| hdll | buf_8 | 1 | 1.363 | 1.00 |
| hdll | nand3_1 | 3 | 10.248 - 10.294 | 2.49 - 2.50 |
| hdll | o21ai_1 | 5 | 16.593 - 22.822 | 4.03 - 5.54 |
| hdll | xor2_1 | 4 | 22.761 - 22.819 | 5.52 - 5.54 |
| hdll | mux2_1 | 6 | 10.230 - 10.231 | 2.48 |
| hdll | clkbuf_4 | 1 | 2.627 | 1.00 |
| hdll | nand2_1 | 2 | 10.235 - 10.259 | 2.48 - 2.49 |
| hdll | nor2_1 | 2 | 22.758 - 22.759 | 5.52 |

Run: 50 arcs, 3900 ngspice decks (3900 found done in the run folder), 10223 s ngspice CPU over all decks (each log's GNU time), 1200 sta runs; this run 536 s CPU and 100 s wall in all with 6 worker(s).
