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
| ladder | hd | +6.6e-13 % | -2.8e-14 % | +1.7e-05 % | 0 | +0.00261 % (+0.0239 ps) | - | - | -4.12 % (-15.8 ps) |
| ladder | hdll | +6.6e-13 % | -2.8e-14 % | +1.7e-05 % | 0 | +0.00256 % (+0.085 ps) | - | - | -4.29 % (-16.5 ps) |
| mesh | hd | -9.3e-14 % | n/a (loops) | +4.3e-09 % | 4.4e-17 | +0.21 % (+2.36 ps) | - | - | +4.02e+03 % (+1.12e+03 ps), unmet: sta drops loop resistors |
| mesh | hdll | -9.3e-14 % | n/a (loops) | +4.3e-09 % | 4.4e-17 | +0.21 % (+2.36 ps) | - | - | +4e+03 % (+1.12e+03 ps), unmet: sta drops loop resistors |
| mesh_long | hd | -6.7e-14 % | n/a (loops) | +1.2e-08 % | 0 | +1.66 % (+49 ps) | - | - | +2.29e+03 % (+7.17e+03 ps), unmet: sta drops loop resistors |
| mesh_long | hdll | -6.7e-14 % | n/a (loops) | +1.2e-08 % | 0 | +1.66 % (+49 ps) | - | - | +2.29e+03 % (+7.18e+03 ps), unmet: sta drops loop resistors |
| rlc_tree | hd | +4.4e-11 % | n/a (inductors) | -2.9e-05 % | -4.7e-17 | +0.121 % (+0.737 ps) | -7.57e-05 of 7.57e-05 mV | - | -100 % (-22.5 ps), unmet: sta drops inductance |
| rlc_tree | hdll | +4.4e-11 % | n/a (inductors) | -2.9e-05 % | -4.7e-17 | +0.122 % (+0.735 ps) | -4.83e-05 of 4.83e-05 mV | - | -100 % (-22.7 ps), unmet: sta drops inductance |
| coupled2 | hd | +7.5e-09 % | n/a (inductors) | +0.00014 % | -1.5e-11 | +0.0295 % (+0.202 ps) | -0.00314 of 0.00314 mV | -0.057 of 28.5 mV | -100 % (-4.38 ps), unmet: sta drops inductance |
| coupled2 | hdll | +7.5e-09 % | n/a (inductors) | +0.00014 % | -1.5e-11 | -0.0571 % (-0.614 ps) | -0.00157 of 0.00157 mV | -0.086 of 111 mV | -100 % (-4.37 ps), unmet: sta drops inductance |
| coupled3 | hd | used 6.3e-06 of the floor | n/a (inductors) | used 0.024 of the floor | -2.3e-11 | -0.0666 % (-0.532 ps) | -0.00158 of 0.00158 mV | -0.736 of 20.5 mV | -100 % (-4.34 ps), unmet: sta drops inductance |
| coupled3 | hdll | used 6.3e-06 of the floor | n/a (inductors) | used 0.024 of the floor | -2.3e-11 | -0.0372 % (-0.396 ps) | -0.000899 of 0.000899 mV | -0.768 of 20.6 mV | -100 % (-4.36 ps), unmet: sta drops inductance |

## Unmet (rows of UNMET.md)

sta is no reference on these nets; the bound stays and each net is a row of UNMET.md:

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4019 %: sta 1145 ps, ngspice 27.8 ps (s3_A rise, hd, 0.05 ns); 36 of 36 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2287 %: sta 7494 ps, ngspice 313.9 ps (s1_A rise, hdll, 0.05 ns); 12 of 12 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd, 0.05 ns); 36 of 36 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.376 ps (s1_A rise, hd, 0.05 ns); 12 of 12 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.357 ps (s1_A rise, hdll, 0.2 ns); 12 of 12 values out | max(10 %, 2 ps) |

## The SPEF copies have no K (information, not a gate)

Full bus from SPEF (no mutual inductance) against the full SPICE bus, ngspice, all families and transitions:

- coupled2: delay/slew worst +0.182 % (1.95 ps, s1_A fall slew); noise worst -0.046 mV of 111 mV (s2_A fall)
- coupled3: delay/slew worst -0.126 % (-1.01 ps, s1_A fall slew); noise worst -0.629 mV of 20.5 mV (s3_A fall)

Run: 156 ngspice stage runs and 48 sta runs with 4 workers (reductions and AC 0.6 s, ngspice 173 s, sta 7 s).
