# Spine sign-off report

Measured by `bin/wovel signoff` (tests/signoff.test) on 2026-12-16 at ss_n40C_1v44 (1.44 V,
-40 C), ngspice 45 and OpenSTA 3.1.0; planted faults by tests/faults.test. Regenerate with
`make signoff` (out/spine-report.md). Worst = the value nearest its limit (largest used/allowed).

## Gates on the test nets

| gate | scope | values | worst | where | limit | result |
|---|---|---|---|---|---|---|
| moments | tree (spice) | 9 | +1.26e-13 % | s1_A m3 | 1.0 % | pass |
| elmore_vs_tree_walk | tree (spice) | 3 | +2.08e-14 % | s1_A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | tree (spice) | 3 | +6.23e-06 % | s3_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | tree (spice) | 3 | +6.23e-06 % | s3_A elmore | 1.0 % | pass |
| passivity | tree (spice) | 2 | ratio -6.57e-18 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | tree (spef) | 9 | +1.69e-13 % | s3:A m3 | 1.0 % | pass |
| elmore_vs_tree_walk | tree (spef) | 3 | +2.08e-14 % | s1:A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | tree (spef) | 3 | +6.23e-06 % | s3:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | tree (spef) | 3 | +6.23e-06 % | s3:A elmore | 1.0 % | pass |
| passivity | tree (spef) | 2 | ratio -6.57e-18 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | line (spice) | 7 | -1.65e-13 % | s1_A m6 | 1.0 % | pass |
| elmore_vs_tree_walk | line (spice) | 1 | +0 % | s1_A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | line (spice) | 1 | +1.69e-05 % | s1_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | line (spice) | 1 | +1.69e-05 % | s1_A elmore | 1.0 % | pass |
| passivity | line (spice) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | line (spef) | 7 | -9.4e-14 % | s1:A m3 | 1.0 % | pass |
| elmore_vs_tree_walk | line (spef) | 1 | +0 % | s1:A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | line (spef) | 1 | +1.69e-05 % | s1:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | line (spef) | 1 | +1.69e-05 % | s1:A elmore | 1.0 % | pass |
| passivity | line (spef) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| reduced_vs_full | tree hd | 72 | +0.00206 % (0.0157 ps) | s3_A fall slew hd 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | tree hdll | 72 | +0.000373 % (0.00373 ps) | s2_A fall slew hdll 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hd | 24 | +0.000572 % (0.023 ps) | s1_A rise slew hd 0.2 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hdll | 24 | -0.00019 % (-0.007 ps) | s1_A rise delay hdll 0.2 reduced_spice | 5.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | tree hd | 18 | -1.05 % (-0.703 ps) | s1_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | tree hdll | 18 | -1.33 % (-1.76 ps) | s2_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd | 6 | -4.17 % (-17.4 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll | 6 | -4.34 % (-18.1 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |

Nets (tests/cases): nodes of the full net -> nodes of the reduced deck
- tree (spice): 253 -> 8 nodes, 4 ports, order 8, q 2, claims m0..m3
- tree (spef): 253 -> 8 nodes, 4 ports, order 8, q 2, claims m0..m3
- line (spice): 301 -> 8 nodes, 2 ports, order 8, q 4, claims m0..m7
- line (spef): 301 -> 8 nodes, 2 ports, order 8, q 4, claims m0..m7

## Error histograms per driver family (|relative error|, %)

reduced_vs_full, hd: |relative error| histogram over 96 values
```
      0..0.001 % | ######################################## 94
  0.001..0.01  % | ##                                       2
   0.01..0.1   % |                                          0
    0.1..0.5   % |                                          0
    0.5..1     % |                                          0
      1..2     % |                                          0
      2..5     % |                                          0
      5..10    % |                                          0
     10..Inf   % |                                          0
```

reduced_vs_full, hdll: |relative error| histogram over 96 values
```
      0..0.001 % | ######################################## 96
  0.001..0.01  % |                                          0
   0.01..0.1   % |                                          0
    0.1..0.5   % |                                          0
    0.5..1     % |                                          0
      1..2     % |                                          0
      2..5     % |                                          0
      5..10    % |                                          0
     10..Inf   % |                                          0
```

sta_wire_vs_spice, hd: |relative error| histogram over 24 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % | ###                                      3
    0.1..0.5   % | ###                                      3
    0.5..1     % | ############                             12
      1..2     % | ###                                      3
      2..5     % | ###                                      3
      5..10    % |                                          0
     10..Inf   % |                                          0
```

sta_wire_vs_spice, hdll: |relative error| histogram over 24 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % |                                          0
    0.1..0.5   % | ###                                      3
    0.5..1     % | ######                                   6
      1..2     % | ############                             12
      2..5     % | ###                                      3
      5..10    % |                                          0
     10..Inf   % |                                          0
```

## Planted faults (each must fail its gate on its value)

| fault | net | gate that catches it | measured | limit |
|---|---|---|---|---|
| SPEF *C_UNIT PF instead of FF | tree | original Elmore vs ngspice AC on the SPICE copy | x1000.0 at s1, s2, s3 | 1 % |
| (same) | tree | original vs reduced moments | 0 violations: invisible there, as expected | 1 % |
| sinks s1, s2 swapped in B | tree | moments per sink | m1..m3 fail at s1 (Elmore +95 %) and s2 (-49 %), s3 passes | 1 % |
| (same) | tree | transistor-level delay per sink (hd, hdll, 0.2 ns) | delay fails at s1 and s2 only | 5 % / 2 ps |
| Arnoldi cut to one block, claim q = 4 kept | line | moments | m1 exact; m2 -20.0 %, m3 -34.4 %, up to m7 -70 % | 1 % |
| (same) | line | far-sink fall slew, ngspice, both families, 3 transitions | -6.3 % .. -6.6 % (fall delay +4.2 .. +6.1 %) | 5 % / 2 ps |

## Gates just past their limits (tests/gates.test)

Every gate fails a value just past its limit and passes one just inside, on each side (over,
under), kind (delay, slew, STA wire delay, moment order m1..m3, Elmore reference) and edge
(rise, fall), naming the sink, edge and kind; the 2 ps floor likewise. Passivity: real decks
through the kernel at ratio -1.02e-9 (fails) and -0.98e-9 (passes), and a deck with one
imaginary-axis crossing (fails on crossings).
