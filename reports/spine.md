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
| reduced_vs_full | tree hd | 1800 | +0.00416 % (0.107 ps) | s3_A fall slew hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hd | 600 | -0.00872 % (-0.188 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | ladder hd | 600 | +0.012 % (0.114 ps) | s1_A rise delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh hd | 1800 | +0.434 % (2.28 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh_long hd | 600 | +4.24 % (46 ps) | s1_A fall delay hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | rlc_tree hd | 1800 | -0.229 % (-0.481 ps) | s3_A fall slew hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | rlc_tree hd | 900 | -0.000399 mV of 0.000399 mV | s1_A fall overshoot hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled2 hd | 600 | -0.0478 % (-0.0965 ps) | s1_A fall slew hd 0.05 reduced_spef | 5.0 % or 2.0 ps | pass |
| overshoot | coupled2 hd | 300 | -0.0146 mV of 0.0146 mV | s1_A fall overshoot hd 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| noise | coupled2 hd | 300 | +0.306 mV of 300 mV | s2_A fall noise hd 0.8 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled3 hd | 600 | -0.0666 % (-0.532 ps) | s1_A fall slew hd 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | coupled3 hd | 300 | -0.0114 mV of 0.0114 mV | s1_A fall overshoot hd 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| noise | coupled3 hd | 600 | -0.893 mV of 6.68 mV | s3_A fall noise hd 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | tree hdll | 1800 | +0.0041 % (0.0161 ps) | s3_A fall slew hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | line hdll | 600 | -0.0236 % (-0.513 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | ladder hdll | 600 | -0.0216 % (-0.444 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh hdll | 1800 | +0.398 % (2.26 ps) | s1_A fall delay hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | mesh_long hdll | 600 | -4.1 % (-56.3 ps) | s1_A fall slew hdll 0.8 reduced_spice | 5.0 % or 2.0 ps | pass |
| reduced_vs_full | rlc_tree hdll | 1800 | -0.209 % (-0.594 ps) | s3_A fall slew hdll 0.05 reduced_spice | 5.0 % or 2.0 ps | pass |
| overshoot | rlc_tree hdll | 900 | -0.0019 mV of 0.0019 mV | s1_A fall overshoot hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled2 hdll | 600 | +0.0614 % (1.33 ps) | s1_A fall slew hdll 0.05 reduced_spef | 5.0 % or 2.0 ps | pass |
| overshoot | coupled2 hdll | 300 | -0.0259 mV of 0.0259 mV | s1_A fall overshoot hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| noise | coupled2 hdll | 300 | -0.352 mV of 34 mV | s2_A fall noise hdll 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| reduced_vs_full | coupled3 hdll | 600 | -0.0455 % (-0.126 ps) | s1_A fall slew hdll 0.05 reduced_spef | 5.0 % or 2.0 ps | pass |
| overshoot | coupled3 hdll | 300 | -0.0242 mV of 0.0242 mV | s1_A fall overshoot hdll 0.05 reduced_spice | 5.0 % or 10 mV | pass |
| noise | coupled3 hdll | 600 | -1.32 mV of 7.08 mV | s3_A fall noise hdll 0.05 reduced_spef | 5.0 % or 10 mV | pass |
| sta_wire_vs_spice | tree hd | 18 | -1.05 % (-0.703 ps) | s1_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd | 6 | -4.17 % (-17.4 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd | 6 | -4.12 % (-15.8 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd | 18 | +4.02e+03 % (1.12e+03 ps) | s3_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd | 6 | +2.29e+03 % (7.17e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd | 18 | -100 % (-22.5 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd | 6 | -100 % (-4.38 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd | 6 | -100 % (-4.34 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hdll | 18 | -1.33 % (-1.76 ps) | s2_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll | 6 | -4.34 % (-18.1 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll | 6 | -4.29 % (-16.5 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll | 18 | +4e+03 % (1.12e+03 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll | 6 | +2.29e+03 % (7.18e+03 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll | 18 | -100 % (-22.7 ps) | s3_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll | 6 | -100 % (-4.38 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll | 6 | -100 % (-4.37 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hd buf_8 | 18 | +10 % (5.36 ps) | s1_A fall wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (1; sta with the kit's Liberty of buf_8) |
| sta_wire_vs_spice | line hd buf_8 | 6 | -6.64 % (-23 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd buf_8 | 6 | -6.41 % (-20.4 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd buf_8 | 18 | +3.91e+03 % (1.07e+03 ps) | s3_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd buf_8 | 6 | +1.84e+03 % (5.75e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd buf_8 | 18 | -100 % (-21.9 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd buf_8 | 6 | -100 % (-4.27 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd buf_8 | 6 | -100 % (-4.23 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hd nand3_1 | 54 | -2.59 % (-3.45 ps) | s2_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd nand3_1 | 18 | -1.36 % (-5.63 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd nand3_1 | 18 | -1.31 % (-4.97 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd nand3_1 | 54 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (54; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd nand3_1 | 18 | +2.39e+03 % (7.42e+03 ps) | s1_A fall wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd nand3_1 | 54 | -100 % (-23.2 ps) | s3_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (54; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd nand3_1 | 18 | -100 % (-4.4 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd nand3_1 | 18 | -100 % (-4.4 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | tree hd o21ai_1 | 90 | -6.69 % (-4.78 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd o21ai_1 | 30 | -3.19 % (-13.4 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd o21ai_1 | 30 | -3.24 % (-12.6 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd o21ai_1 | 90 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (90; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd o21ai_1 | 30 | +2.41e+03 % (7.5e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (30; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd o21ai_1 | 90 | -100 % (-24.5 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (90; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd o21ai_1 | 30 | -100 % (-4.49 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (30; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd o21ai_1 | 30 | -100 % (-4.48 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (30; sta drops inductance) |
| sta_wire_vs_spice | tree hd xor2_1 | 72 | -6.69 % (-4.78 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd xor2_1 | 24 | -3.2 % (-13.5 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd xor2_1 | 24 | -3.25 % (-12.6 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd xor2_1 | 72 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (72; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd xor2_1 | 24 | +2.41e+03 % (7.5e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (24; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd xor2_1 | 72 | -100 % (-24.5 ps) | s3_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (72; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd xor2_1 | 24 | -100 % (-4.49 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (24; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd xor2_1 | 24 | -100 % (-4.48 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (24; sta drops inductance) |
| sta_wire_vs_spice | tree hd mux2_1 | 108 | -2.59 % (-3.44 ps) | s2_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd mux2_1 | 36 | -1.36 % (-5.63 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd mux2_1 | 36 | -1.3 % (-4.96 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd mux2_1 | 108 | +4.08e+03 % (1.11e+03 ps) | s3_A fall wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (108; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd mux2_1 | 36 | +2.37e+03 % (7.46e+03 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd mux2_1 | 108 | -100 % (-23.2 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (108; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd mux2_1 | 36 | -100 % (-4.39 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd mux2_1 | 36 | -100 % (-4.39 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | tree hd clkbuf_4 | 18 | -1.78 % (-1.2 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd clkbuf_4 | 6 | -5.03 % (-20.9 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd clkbuf_4 | 6 | -4.86 % (-18.6 ps) | s1_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd clkbuf_4 | 18 | +4.04e+03 % (1.11e+03 ps) | s3_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd clkbuf_4 | 6 | +2.15e+03 % (6.74e+03 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd clkbuf_4 | 18 | -100 % (-21.5 ps) | s3_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd clkbuf_4 | 6 | -100 % (-4.33 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd clkbuf_4 | 6 | -100 % (-4.32 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hd nand2_1 | 36 | -2.59 % (-3.45 ps) | s2_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd nand2_1 | 12 | -1.36 % (-5.63 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd nand2_1 | 12 | -1.31 % (-4.97 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd nand2_1 | 36 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd nand2_1 | 12 | +2.37e+03 % (7.46e+03 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd nand2_1 | 36 | -100 % (-23.2 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd nand2_1 | 12 | -100 % (-4.4 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd nand2_1 | 12 | -100 % (-4.39 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | tree hd nor2_1 | 36 | -6.69 % (-4.78 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hd nor2_1 | 12 | -3.2 % (-13.5 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hd nor2_1 | 12 | -3.25 % (-12.6 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hd nor2_1 | 36 | +4.07e+03 % (1.11e+03 ps) | s3_A fall wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hd nor2_1 | 12 | +2.41e+03 % (7.5e+03 ps) | s1_A rise wire_delay hd 0.8 | 10.0 % or 2.0 ps | unmet (12; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hd nor2_1 | 36 | -100 % (-24.5 ps) | s3_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hd nor2_1 | 12 | -100 % (-4.48 ps) | s1_A rise wire_delay hd 0.2 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hd nor2_1 | 12 | -100 % (-4.51 ps) | s1_A rise wire_delay hd 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | tree hdll buf_8 | 18 | +7.47 % (4 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll buf_8 | 6 | -6.53 % (-22.6 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll buf_8 | 6 | -6.33 % (-20.1 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll buf_8 | 18 | +3.9e+03 % (1.07e+03 ps) | s3_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll buf_8 | 6 | +1.84e+03 % (5.75e+03 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll buf_8 | 18 | -100 % (-21.5 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll buf_8 | 6 | -100 % (-4.29 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll buf_8 | 6 | -100 % (-4.25 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hdll nand3_1 | 54 | -3.31 % (-4.45 ps) | s2_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll nand3_1 | 18 | -1.6 % (-6.64 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll nand3_1 | 18 | -1.56 % (-5.94 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll nand3_1 | 54 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (54; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll nand3_1 | 18 | +2.39e+03 % (7.42e+03 ps) | s1_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll nand3_1 | 54 | -100 % (-23.5 ps) | s3_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (54; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll nand3_1 | 18 | -100 % (-4.49 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll nand3_1 | 18 | -100 % (-4.42 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | tree hdll o21ai_1 | 90 | -7.55 % (-5.45 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll o21ai_1 | 30 | -3.61 % (-15.3 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll o21ai_1 | 30 | -3.71 % (-14.5 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll o21ai_1 | 90 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (90; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll o21ai_1 | 30 | +2.42e+03 % (7.5e+03 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (30; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll o21ai_1 | 90 | -100 % (-24.8 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (90; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll o21ai_1 | 30 | -100 % (-4.49 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (30; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll o21ai_1 | 30 | -100 % (-4.49 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (30; sta drops inductance) |
| sta_wire_vs_spice | tree hdll xor2_1 | 72 | -7.56 % (-5.46 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll xor2_1 | 24 | -3.62 % (-15.3 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll xor2_1 | 24 | -3.71 % (-14.5 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll xor2_1 | 72 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (72; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll xor2_1 | 24 | +2.42e+03 % (7.5e+03 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (24; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll xor2_1 | 72 | -100 % (-24.7 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (72; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll xor2_1 | 24 | -100 % (-4.58 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (24; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll xor2_1 | 24 | -100 % (-4.54 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (24; sta drops inductance) |
| sta_wire_vs_spice | tree hdll mux2_1 | 108 | -3.31 % (-4.44 ps) | s2_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll mux2_1 | 36 | -1.6 % (-6.64 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll mux2_1 | 36 | -1.56 % (-5.94 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll mux2_1 | 108 | +4.07e+03 % (1.11e+03 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (108; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll mux2_1 | 36 | +2.37e+03 % (7.46e+03 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll mux2_1 | 108 | -100 % (-23.5 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (108; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll mux2_1 | 36 | -100 % (-4.41 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll mux2_1 | 36 | -100 % (-4.42 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | tree hdll clkbuf_4 | 18 | -1.95 % (-1.31 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll clkbuf_4 | 6 | -4.95 % (-20.6 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll clkbuf_4 | 6 | -4.76 % (-18.2 ps) | s1_A fall wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll clkbuf_4 | 18 | +4.03e+03 % (1.11e+03 ps) | s3_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (18; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll clkbuf_4 | 6 | +2.16e+03 % (6.74e+03 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (6; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll clkbuf_4 | 18 | -100 % (-21.6 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (18; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll clkbuf_4 | 6 | -100 % (-4.35 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll clkbuf_4 | 6 | -100 % (-4.34 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (6; sta drops inductance) |
| sta_wire_vs_spice | tree hdll nand2_1 | 36 | -3.31 % (-4.44 ps) | s2_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll nand2_1 | 12 | -1.6 % (-6.64 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll nand2_1 | 12 | -1.56 % (-5.95 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll nand2_1 | 36 | +4.11e+03 % (1.12e+03 ps) | s3_A fall wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll nand2_1 | 12 | +2.37e+03 % (7.47e+03 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll nand2_1 | 36 | -100 % (-23.7 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll nand2_1 | 12 | -100 % (-4.41 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll nand2_1 | 12 | -100 % (-4.42 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | tree hdll nor2_1 | 36 | -7.56 % (-5.46 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | line hdll nor2_1 | 12 | -3.62 % (-15.3 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | ladder hdll nor2_1 | 12 | -3.71 % (-14.5 ps) | s1_A rise wire_delay hdll 0.8 | 10.0 % or 2.0 ps | pass |
| sta_wire_vs_spice | mesh hdll nor2_1 | 36 | +4.06e+03 % (1.1e+03 ps) | s3_A fall wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops loop resistors) |
| sta_wire_vs_spice | mesh_long hdll nor2_1 | 12 | +2.42e+03 % (7.5e+03 ps) | s1_A rise wire_delay hdll 0.2 | 10.0 % or 2.0 ps | unmet (12; sta drops loop resistors) |
| sta_wire_vs_spice | rlc_tree hdll nor2_1 | 36 | -100 % (-24.8 ps) | s3_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (36; sta drops inductance) |
| sta_wire_vs_spice | coupled2 hdll nor2_1 | 12 | -100 % (-4.5 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |
| sta_wire_vs_spice | coupled3 hdll nor2_1 | 12 | -100 % (-4.51 ps) | s1_A rise wire_delay hdll 0.05 | 10.0 % or 2.0 ps | unmet (12; sta drops inductance) |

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

reduced_vs_full, hd: |relative error| histogram over 8400 values
```
      0..0.001 % | ######################################## 3064
  0.001..0.01  % | ######################################## 2205
   0.01..0.1   % | ######################################## 2543
    0.1..0.5   % | ######################################## 468
    0.5..1     % | ######################################## 90
      1..2     % | ##################                       18
      2..5     % | ############                             12
      5..10    % |                                          0
     10..Inf   % |                                          0
```

reduced_vs_full, hdll: |relative error| histogram over 8400 values
```
      0..0.001 % | ######################################## 3051
  0.001..0.01  % | ######################################## 2194
   0.01..0.1   % | ######################################## 2591
    0.1..0.5   % | ######################################## 450
    0.5..1     % | ######################################## 84
      1..2     % | ##################                       18
      2..5     % | ############                             12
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
