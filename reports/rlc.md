# RLC and mesh sign-off (issue 6)

Written by `bin/wovel signoff -rlc_report` (tests/signoff.test runs the same sign-off) at
ss_n40C_1v44 (1.44 V, -40 C), ngspice 45, OpenSTA 3.1.0; `make signoff` writes out/rlc.md.
Worst = the value nearest its limit (largest used/allowed) over both formats' decks, the
three input transitions (0.05/0.2/0.8 ns) and both edges. Gate 3: inv_2 of the family
drives the net, inv_2 receivers at every far end; on a bus each quiet line's near end is
held by an inv_2 with its input tied to VDD (output at 0 V, the level the reduction holds
it at). noise: peak |v - 0 V| at a quiet line's far end; overshoot: past VDD on the rising
edge, below 0 V on the falling one, at the switching sinks (0 if none); both full vs
reduced, on the nets with inductors. Moments and Elmore delays have a floor of 1e-6 of
the net's largest of that order, for a moment that is 0 by structure (the third line of
coupled3 at m1); where it governs the worst shows as `used x of the floor`. The ngspice
reference of a SPEF deck is the SPICE copy, except on the buses (K only in SPICE): there
it is the SPEF net itself.

## Sizes (nodes / elements: R, C, L, K, G lines)

| net | format | input | written | status | ports | held at 0 V | method | order | q | claims |
|---|---|---|---|---|---|---|---|---|---|---|
| ladder | spice | 601 / 1201 | 4 / 12 | reduced | 2 | - | prima | 4 | 2 | m0..m3 |
| ladder | spef | 601 / 1201 | 4 / 12 | reduced | 2 | - | prima | 4 | 2 | m0..m3 |
| mesh | spice | 569 / 1257 | 4 / 16 | reduced | 4 | - | prima | 4 | 1 | m0..m1 |
| mesh | spef | 569 / 1257 | 4 / 16 | reduced | 4 | - | prima | 4 | 1 | m0..m1 |
| mesh_long | spice | 1496 / 3288 | 2 / 4 | reduced | 2 | - | prima | 2 | 1 | m0..m1 |
| mesh_long | spef | 1496 / 3288 | 2 / 4 | reduced | 2 | - | prima | 2 | 1 | m0..m1 |
| rlc_tree | spice | 385 / 669 | 9 / 59 | reduced | 4 | - | sct | 4 | 1 | m0..m1 |
| rlc_tree | spef | 385 / 669 | 9 / 59 | reduced | 4 | - | sct | 4 | 1 | m0..m1 |
| coupled2 | spice | 402 / 803 | 12 / 116 | reduced | 4 | drv2_Y | sct | 4 | 1 | m0..m1 |
| coupled2 | spef | 402 / 703 | 12 / 116 | reduced | 4 | drv2:Y | sct | 4 | 1 | m0..m1 |
| coupled3 | spice | 603 / 1405 | 18 / 246 | reduced | 6 | drv2_Y, drv3_Y | sct | 6 | 1 | m0..m1 |
| coupled3 | spef | 603 / 1105 | 18 / 246 | reduced | 6 | drv2:Y, drv3:Y | sct | 6 | 1 | m0..m1 |

## Worst value per gate, net and driver family

Gates 1 and 2 do not depend on the family (same numbers on both rows; worst over the SPICE
and SPEF decks). Limits: moments and Elmore 1 %; passivity ratio >= -1e-9 and no crossing;
delay/slew max(5 %, 2 ps); overshoot and noise max(5 %, 10 mV), shown as reduced - full
of full; sta max(10 %, 2 ps). A cell past its limit says FAIL or unmet; the full table
(values checked, where) is in reports/spine.md.

| net | family | moments | Elmore vs tree walk | Elmore vs ngspice AC | passivity ratio | delay/slew | overshoot | noise | sta wire vs ngspice |
|---|---|---|---|---|---|---|---|---|---|
| ladder | hd | +6.6e-13 % | -2.8e-14 % | +1.7e-05 % | 0 | +0.012 % (+0.114 ps) | - | - | -4.12 % (-15.8 ps) |
| ladder | hdll | +6.6e-13 % | -2.8e-14 % | +1.7e-05 % | 0 | -0.0216 % (-0.444 ps) | - | - | -4.29 % (-16.5 ps) |
| mesh | hd | -9.3e-14 % | n/a (loops) | +4.3e-09 % | 4.4e-17 | +0.434 % (+2.28 ps) | - | - | +4.02e+03 % (+1.12e+03 ps), unmet: sta drops loop resistors |
| mesh | hdll | -9.3e-14 % | n/a (loops) | +4.3e-09 % | 4.4e-17 | +0.398 % (+2.26 ps) | - | - | +4e+03 % (+1.12e+03 ps), unmet: sta drops loop resistors |
| mesh_long | hd | -6.7e-14 % | n/a (loops) | +1.2e-08 % | 0 | +4.24 % (+46 ps) | - | - | +2.29e+03 % (+7.17e+03 ps), unmet: sta drops loop resistors |
| mesh_long | hdll | -6.7e-14 % | n/a (loops) | +1.2e-08 % | 0 | -4.1 % (-56.3 ps) | - | - | +2.29e+03 % (+7.18e+03 ps), unmet: sta drops loop resistors |
| rlc_tree | hd | +4.4e-11 % | n/a (inductors) | -2.9e-05 % | -4.7e-17 | -0.229 % (-0.481 ps) | -0.000399 of 0.000399 mV | - | -100 % (-22.5 ps), unmet: sta drops inductance |
| rlc_tree | hdll | +4.4e-11 % | n/a (inductors) | -2.9e-05 % | -4.7e-17 | -0.209 % (-0.594 ps) | -0.0019 of 0.0019 mV | - | -100 % (-22.7 ps), unmet: sta drops inductance |
| coupled2 | hd | +7.5e-09 % | n/a (inductors) | +0.00014 % | -1.5e-11 | -0.0478 % (-0.0965 ps) | -0.0146 of 0.0146 mV | +0.306 of 300 mV | -100 % (-4.38 ps), unmet: sta drops inductance |
| coupled2 | hdll | +7.5e-09 % | n/a (inductors) | +0.00014 % | -1.5e-11 | +0.0614 % (+1.33 ps) | -0.0259 of 0.0259 mV | -0.352 of 34 mV | -100 % (-4.38 ps), unmet: sta drops inductance |
| coupled3 | hd | used 6.3e-06 of the floor | n/a (inductors) | used 0.024 of the floor | -2.3e-11 | -0.0666 % (-0.532 ps) | -0.0114 of 0.0114 mV | -0.893 of 6.68 mV | -100 % (-4.34 ps), unmet: sta drops inductance |
| coupled3 | hdll | used 6.3e-06 of the floor | n/a (inductors) | used 0.024 of the floor | -2.3e-11 | -0.0455 % (-0.126 ps) | -0.0242 of 0.0242 mV | -1.32 of 7.08 mV | -100 % (-4.37 ps), unmet: sta drops inductance |

## Unmet (rows of UNMET.md)

sta is no reference on these nets (or behind these cells' shipped Liberty); the bound stays and each is a row of UNMET.md:

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4114 %: sta 1144 ps, ngspice 27.15 ps (s3_A fall, hd nand3_1, 0.8 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2418 %: sta 7815 ps, ngspice 310.4 ps (s1_A rise, hdll o21ai_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd inv_2, 0.05 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.58 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.54 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on tree behind hd buf_8 (sta with the kit's Liberty of buf_8) | 7 | +10.05 %: sta 58.71 ps, ngspice 53.35 ps (s1_A fall, hd buf_8, 0.8 ns); 1 of 18 values out | max(10 %, 2 ps) |

## The SPEF copies have no K (information, not a gate)

Full bus from SPEF (no mutual inductance) against the full SPICE bus, ngspice, all families and transitions:

- coupled2: delay/slew worst +0.187 % (2 ps, s1_A fall slew); noise worst -1.5 mV of 297 mV (s2_A fall)
- coupled3: delay/slew worst -0.137 % (-1.46 ps, s1_A fall slew); noise worst -2.11 mV of 255 mV (s2_A fall)

Run: 3900 ngspice stage runs and 1200 sta runs with 6 workers (reductions and AC 0.4 s, ngspice 5 s, sta 94 s).
