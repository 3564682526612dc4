# Spine sign-off report

Measured by `bin/wovel signoff` (tests/signoff.test) on 2026-12-16 at ss_n40C_1v44 (1.44 V,
-40 C), ngspice 45 and OpenSTA 3.1.0; planted faults by tests/faults.test. Regenerate with
`make signoff` (out/spine-report.md; the issue-6 nets also in out/rlc.md, committed as
reports/rlc.md). Worst = the value nearest its limit (largest used/allowed). A result `unmet`
is a gate past its limit where the reference itself is known not to hold (sta on meshes and on
nets with inductors); it does not fail the sign-off and stands as a row of UNMET.md.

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
| moments | ladder (spice) | 3 | +6.58e-13 % | s1_A m2 | 1.0 % | pass |
| elmore_vs_tree_walk | ladder (spice) | 1 | -2.85e-14 % | s1_A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | ladder (spice) | 1 | +1.69e-05 % | s1_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | ladder (spice) | 1 | +1.69e-05 % | s1_A elmore | 1.0 % | pass |
| passivity | ladder (spice) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | ladder (spef) | 3 | +6.58e-13 % | s1:A m2 | 1.0 % | pass |
| elmore_vs_tree_walk | ladder (spef) | 1 | -2.85e-14 % | s1:A elmore | 1.0 % | pass |
| elmore_vs_ngspice_ac | ladder (spef) | 1 | +1.69e-05 % | s1:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | ladder (spef) | 1 | +1.69e-05 % | s1:A elmore | 1.0 % | pass |
| passivity | ladder (spef) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | mesh (spice) | 3 | -7.77e-14 % | s1_A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | mesh (spice) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: resistor loop through 'n78', not a tree |
| elmore_vs_ngspice_ac | mesh (spice) | 3 | +4.28e-09 % | s3_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | mesh (spice) | 3 | +3.16e-09 % | s3_A elmore | 1.0 % | pass |
| passivity | mesh (spice) | 2 | ratio 4.44e-17 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | mesh (spef) | 3 | -9.33e-14 % | s1:A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | mesh (spef) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: resistor loop through 'mesh:78', not a tree |
| elmore_vs_ngspice_ac | mesh (spef) | 3 | +4.28e-09 % | s3:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | mesh (spef) | 3 | +3.16e-09 % | s3:A elmore | 1.0 % | pass |
| passivity | mesh (spef) | 2 | ratio 4.44e-17 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | mesh_long (spice) | 1 | -5.03e-14 % | s1_A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | mesh_long (spice) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: resistor loop through 'n303', not a tree |
| elmore_vs_ngspice_ac | mesh_long (spice) | 1 | +1.21e-08 % | s1_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | mesh_long (spice) | 1 | +7.45e-09 % | s1_A elmore | 1.0 % | pass |
| passivity | mesh_long (spice) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | mesh_long (spef) | 1 | -6.7e-14 % | s1:A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | mesh_long (spef) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: resistor loop through 'mesh_long:303', not a tree |
| elmore_vs_ngspice_ac | mesh_long (spef) | 1 | +1.21e-08 % | s1:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | mesh_long (spef) | 1 | +7.45e-09 % | s1:A elmore | 1.0 % | pass |
| passivity | mesh_long (spef) | 2 | ratio 0.00e+00 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | rlc_tree (spice) | 3 | +1.76e-11 % | s1_A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | rlc_tree (spice) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor 'L1', not an RC tree |
| elmore_vs_ngspice_ac | rlc_tree (spice) | 3 | -9.84e-06 % | s1_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | rlc_tree (spice) | 3 | -2.94e-05 % | s1_A elmore | 1.0 % | pass |
| passivity | rlc_tree (spice) | 2 | ratio -4.67e-17 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | rlc_tree (spef) | 3 | +4.35e-11 % | s3:A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | rlc_tree (spef) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor '*INDUC 1', not an RC tree |
| elmore_vs_ngspice_ac | rlc_tree (spef) | 3 | -9.84e-06 % | s1:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | rlc_tree (spef) | 3 | -2.94e-05 % | s1:A elmore | 1.0 % | pass |
| passivity | rlc_tree (spef) | 2 | ratio 1.19e-16 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | coupled2 (spice) | 2 | +7.54e-09 % | s2_A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | coupled2 (spice) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor 'L1', not an RC tree |
| elmore_vs_ngspice_ac | coupled2 (spice) | 2 | -3.23e-05 % | s1_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | coupled2 (spice) | 2 | -3.18e-05 % | s1_A elmore | 1.0 % | pass |
| passivity | coupled2 (spice) | 2 | ratio -1.48e-11 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | coupled2 (spef) | 2 | +4.21e-09 % | s1:A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | coupled2 (spef) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor '*INDUC 1', not an RC tree |
| elmore_vs_ngspice_ac | coupled2 (spef) | 2 | -3.23e-05 % | s1:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | coupled2 (spef) | 2 | +0.000139 % | s2:A elmore | 1.0 % | pass |
| passivity | coupled2 (spef) | 2 | ratio -7.40e-12 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | coupled3 (spice) | 3 | used 6.3e-06 of the floor | s3_A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | coupled3 (spice) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor 'L1', not an RC tree |
| elmore_vs_ngspice_ac | coupled3 (spice) | 3 | used 0.017 of the floor | s3_A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | coupled3 (spice) | 3 | used 0.0167 of the floor | s3_A elmore | 1.0 % | pass |
| passivity | coupled3 (spice) | 2 | ratio -2.25e-11 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| moments | coupled3 (spef) | 3 | used 5.38e-08 of the floor | s3:A m1 | 1.0 % | pass |
| elmore_vs_tree_walk | coupled3 (spef) | 0 | - | - | 1.0 % | n/a: the walk covers RC trees only; it refused: inductor '*INDUC 1', not an RC tree |
| elmore_vs_ngspice_ac | coupled3 (spef) | 3 | used 0.017 of the floor | s3:A elmore | 1.0 % | pass |
| reduced_elmore_vs_ngspice_ac | coupled3 (spef) | 3 | used 0.0235 of the floor | s3:A elmore | 1.0 % | pass |
| passivity | coupled3 (spef) | 2 | ratio -1.41e-11 | re_y_ratio | ratio >= -1e-9, 0 crossings | pass |
| reduced_vs_full | tree hd | 72 | +0.00206 % (0.0157 ps) | s3_A fall slew hd 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | tree hdll | 72 | +0.000373 % (0.00373 ps) | s2_A fall slew hdll 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hd | 24 | +0.000572 % (0.023 ps) | s1_A rise slew hd 0.2 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hdll | 24 | -0.00019 % (-0.007 ps) | s1_A rise delay hdll 0.2 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | ladder hd | 24 | +0.00261 % (0.0239 ps) | s1_A fall slew hd 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | ladder hdll | 24 | +0.00256 % (0.085 ps) | s1_A rise delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh hd | 72 | +0.21 % (2.36 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh hdll | 72 | +0.21 % (2.36 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh_long hd | 24 | +1.66 % (49 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh_long hdll | 24 | +1.66 % (49 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | rlc_tree hd | 72 | +0.121 % (0.737 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | rlc_tree hd | 36 | -7.57e-05 mV of 7.57e-05 mV | s1_A fall overshoot hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | rlc_tree hdll | 72 | +0.122 % (0.735 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | rlc_tree hdll | 36 | -4.83e-05 mV of 4.83e-05 mV | s1_A fall overshoot hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled2 hd | 24 | +0.0295 % (0.202 ps) | s1_A fall delay hd 0.2 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | coupled2 hd | 12 | -0.00314 mV of 0.00314 mV | s1_A fall overshoot hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| noise | coupled2 hd | 12 | -0.057 mV of 28.5 mV | s2_A rise noise hd 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled2 hdll | 24 | -0.0571 % (-0.614 ps) | s1_A fall slew hdll 0.05 reduced_spef | 5.0 % or 2.0 ps | pass |
| overshoot | coupled2 hdll | 12 | -0.00157 mV of 0.00157 mV | s1_A fall overshoot hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| noise | coupled2 hdll | 12 | -0.086 mV of 111 mV | s2_A fall noise hdll 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled3 hd | 24 | -0.0666 % (-0.532 ps) | s1_A fall slew hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | coupled3 hd | 12 | -0.00158 mV of 0.00158 mV | s1_A fall overshoot hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| noise | coupled3 hd | 24 | -0.736 mV of 20.5 mV | s3_A fall noise hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled3 hdll | 24 | -0.0372 % (-0.396 ps) | s1_A fall slew hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | coupled3 hdll | 12 | -0.000899 mV of 0.000899 mV | s1_A fall overshoot hdll 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| noise | coupled3 hdll | 24 | -0.768 mV of 20.6 mV | s3_A fall noise hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| sta_wire_vs_spice | tree hd | 18 | -1.05 % (-0.703 ps) | s1_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | tree hdll | 18 | -1.33 % (-1.76 ps) | s2_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd | 6 | -4.17 % (-17.4 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll | 6 | -4.34 % (-18.1 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd | 6 | -4.12 % (-15.8 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll | 6 | -4.29 % (-16.5 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd | 18 | +4.02e+03 % (1.12e+03 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh hdll | 18 | +4e+03 % (1.12e+03 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd | 6 | +2.29e+03 % (7.17e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll | 6 | +2.29e+03 % (7.18e+03 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd | 18 | -100 % (-22.5 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | rlc_tree hdll | 18 | -100 % (-22.7 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd | 6 | -100 % (-4.38 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll | 6 | -100 % (-4.37 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd | 6 | -100 % (-4.34 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll | 6 | -100 % (-4.36 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |

Nets (tests/cases): nodes and elements of the full net -> of the written deck
- tree (spice): 253 nodes 505 elements -> 8 nodes 40 elements (reduced), 4 ports, prima, order 8, q 2, claims m0..m3
- tree (spef): 253 nodes 505 elements -> 8 nodes 40 elements (reduced), 4 ports, prima, order 8, q 2, claims m0..m3
- line (spice): 301 nodes 601 elements -> 8 nodes 28 elements (reduced), 2 ports, prima, order 8, q 4, claims m0..m7
- line (spef): 301 nodes 601 elements -> 8 nodes 28 elements (reduced), 2 ports, prima, order 8, q 4, claims m0..m7
- ladder (spice): 601 nodes 1201 elements -> 4 nodes 12 elements (reduced), 2 ports, prima, order 4, q 2, claims m0..m3
- ladder (spef): 601 nodes 1201 elements -> 4 nodes 12 elements (reduced), 2 ports, prima, order 4, q 2, claims m0..m3
- mesh (spice): 569 nodes 1257 elements -> 4 nodes 16 elements (reduced), 4 ports, prima, order 4, q 1, claims m0..m1
- mesh (spef): 569 nodes 1257 elements -> 4 nodes 16 elements (reduced), 4 ports, prima, order 4, q 1, claims m0..m1
- mesh_long (spice): 1496 nodes 3288 elements -> 2 nodes 4 elements (reduced), 2 ports, prima, order 2, q 1, claims m0..m1
- mesh_long (spef): 1496 nodes 3288 elements -> 2 nodes 4 elements (reduced), 2 ports, prima, order 2, q 1, claims m0..m1
- rlc_tree (spice): 385 nodes 669 elements -> 9 nodes 59 elements (reduced), 4 ports, sct, order 4, q 1, claims m0..m1
- rlc_tree (spef): 385 nodes 669 elements -> 9 nodes 59 elements (reduced), 4 ports, sct, order 4, q 1, claims m0..m1
- coupled2 (spice): 402 nodes 803 elements -> 12 nodes 116 elements (reduced), 4 ports, sct, order 4, q 1, claims m0..m1
- coupled2 (spef): 402 nodes 703 elements -> 12 nodes 116 elements (reduced), 4 ports, sct, order 4, q 1, claims m0..m1
- coupled3 (spice): 603 nodes 1405 elements -> 18 nodes 246 elements (reduced), 6 ports, sct, order 6, q 1, claims m0..m1
- coupled3 (spef): 603 nodes 1105 elements -> 18 nodes 246 elements (reduced), 6 ports, sct, order 6, q 1, claims m0..m1

## Error histograms per driver family (|relative error|, %)

reduced_vs_full, hd: |relative error| histogram over 336 values
```
      0..0.001 % | ######################################## 112
  0.001..0.01  % | ######################################## 58
   0.01..0.1   % | ######################################## 112
    0.1..0.5   % | ######################################## 42
    0.5..1     % | ######                                   6
      1..2     % | ######                                   6
      2..5     % |                                          0
      5..10    % |                                          0
     10..Inf   % |                                          0
```

reduced_vs_full, hdll: |relative error| histogram over 336 values
```
      0..0.001 % | ######################################## 119
  0.001..0.01  % | ######################################## 49
   0.01..0.1   % | ######################################## 120
    0.1..0.5   % | ####################################     36
    0.5..1     % | ######                                   6
      1..2     % | ######                                   6
      2..5     % |                                          0
      5..10    % |                                          0
     10..Inf   % |                                          0
```

sta_wire_vs_spice, hd: |relative error| histogram over 84 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % | ###                                      3
    0.1..0.5   % | ###                                      3
    0.5..1     % | ###############                          15
      1..2     % | ###                                      3
      2..5     % | ######                                   6
      5..10    % |                                          0
     10..Inf   % | ######################################## 54
```

sta_wire_vs_spice, hdll: |relative error| histogram over 84 values
```
      0..0.001 % |                                          0
  0.001..0.01  % |                                          0
   0.01..0.1   % |                                          0
    0.1..0.5   % | ###                                      3
    0.5..1     % | #########                                9
      1..2     % | ############                             12
      2..5     % | ######                                   6
      5..10    % |                                          0
     10..Inf   % | ######################################## 54
```

The sta histograms hold the unmet nets too (mesh, mesh_long: sta drops loop resistors;
rlc_tree, coupled2, coupled3: sta drops inductance): their values are the 10..Inf bin and the
-100 % of a 0 ps wire. Per net: reports/rlc.md; each such net is a row of UNMET.md.

## Planted faults (each must fail its gate on its value)

| fault | net | gate that catches it | measured | limit |
|---|---|---|---|---|
| SPEF *C_UNIT PF instead of FF | tree | original Elmore vs ngspice AC on the SPICE copy | x1000.0 at s1, s2, s3 | 1 % |
| (same) | tree | original vs reduced moments | 0 violations: invisible there, as expected | 1 % |
| sinks s1, s2 swapped in B | tree | moments per sink | m1..m3 fail at s1 (Elmore +95 %) and s2 (-49 %), s3 passes | 1 % |
| (same) | tree | transistor-level delay per sink (hd, hdll, 0.2 ns) | delay fails at s1 and s2 only | 5 % / 2 ps |
| Arnoldi cut to one block, claim q = 4 kept | line | moments | m1 exact; m2 -20.0 %, m3 -34.4 %, up to m7 -70 % | 1 % |
| (same) | line | far-sink fall slew, ngspice, both families, 3 transitions | -6.3 % .. -6.6 % (fall delay +4.2 .. +6.1 %) | 5 % / 2 ps |
| Arnoldi cut to one block on the long mesh, claim q = 4 kept | mesh_long | moments at the far sink | m1 exact; |m2| -22.0 %, |m3| -37.7 %, up to |m7| -74 % | 1 % |
| (same) | mesh_long | far-sink slew, ngspice behind an ideal 0.05 ns ramp (hd) | rise -20.2 %, fall -20.4 % (delay -3.3 %) | 5 % / 2 ps |
| (same) | mesh_long | behind inv_2: not caught, by design | the cut deck is the sign-off's order-2 deck, which passes gate 3 (worst +1.66 %) | 5 % / 2 ps |

## Gates just past their limits (tests/gates.test)

Every gate fails a value just past its limit and passes one just inside, on each side (over,
under), kind (delay, slew, STA wire delay, moment order m1..m3, Elmore reference) and edge
(rise, fall), naming the sink, edge and kind; the 2 ps floor likewise. Passivity: real decks
through the kernel at ratio -1.02e-9 (fails) and -0.98e-9 (passes), and a deck with one
imaginary-axis crossing (fails on crossings).
