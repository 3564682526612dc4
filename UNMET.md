# Figures not yet met

Made by `bin/wovel unmet` (CI runs it after the tests and the bench) from the rows each producer
wrote with the values it measured: this run's in its own sections, the full runs' (too long for
CI) from their committed reports, and the items not built. One row per figure not met, with its
measured value and limit; a source that wrote no rows file is a row too. No release is cut while
a row stands.

## Items of the specification and of issue 1 that are not built (README, "What is not built")

Rows written 2026-12-17 (by hand; tests/spec.test checks that every limit, fault and corner of the specification is either built or named here).

| figure | issue | measured | limit |
|---|---|---|---|
| not built: CharLib as a peer characteriser of the seven drivers in both libraries, table differences reported (issue 1, priority 2, item 8; limit peer_vs_project) | 1 | not built: no run, no report; charlib (PyPI) is neither installed nor replaced | max(5 %, 2 ps) on matched arcs |
| not built: embedded passive state-space blocks, positive-real Riccati equation by the Schur method (PRESS; issue 1, priority 3, item 9; limits hamiltonian_imag_rel, riccati_residual, kyp_lmi) | 1 | not built: no block format, no Riccati solver, no Hamiltonian or LMI check | 1e-8, 1e-9, 1e-9 |
| not built: planted fault nonpassive_state_space_block_without_split (issue 1, fault 6: the eigenvalue check must go negative) | 1 | not built: there is no state-space block to plant it in | fails on its eigenvalue |
| not built: a whole routed design, reduced nets against full nets on sta's paths and on a flat run (issue 1, item 10 beyond net by net; limits design_path, design_crossing, design_payoff) | 1 | not built: every net of the routed gcd is reduced (make bench), but no path or flat deck is simulated | max(0.5 %, 2 ps); 5 ps; CPU ratio <= 0.85 |
| not built: sparse reduction of many-pin RC nets by node elimination and sta reading the project's annotation (limits eliminated_vs_full, sta_annotated_vs_spice) | spec | not built: no elimination, no reduced SPEF or pi-model annotation | max(0.5 %, 2 ps); max(10 %, 2 ps) |
| not built: driver tables from extracted cell netlists against the shipped tables (limit shipped_median_extracted) | spec | not built: the characterisation simulates the kit's plain netlists only | median <= 10 % |
| not built: the corners tt_025C_1v80 and ff_100C_1v95 (characterisation, sign-off and their RC pairs) | spec | not built: every run is at ss_n40C_1v44; the RC pairs of the other corners are configured only | - |
| not built: check 3's pin-capacitance window (0.85-1.42) and max_transition window (0.5-1.12) fixed before measuring (the specification, beside its widening limit: windows set from the spread they judge are to be replaced) | spec | the capacitance window is the measured spread widened 10 % each way; the max_transition window's upper end the measured largest widened 10 % | a bound fixed before measuring |

## Written libraries, CI sample (tests/liberty.test: characterised afresh)

Rows written 2026-12-17 17:06:19 UTC.

| figure | issue | measured | limit |
|---|---|---|---|
| written hd Liberty: buf_8 left out of wovel_hd_sample9x7.lib (kit-median gate) | 8 | cell_rise median 26.2 % over 63 points, rise_transition median 28.0 % over 63 points, fall_transition median 28.7 % over 63 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: buf_8 left out of wovel_hdll_sample9x7.lib (kit-median gate) | 8 | rise_transition median 26.4 % over 54 points, fall_transition median 30.4 % over 54 points (limit 25 % against the shipped tables) | median <= 25 % per table type |
| written hdll Liberty: xor2_1 left out of wovel_hdll_sample9x7.lib (kit-median gate) | 8 | fall_transition median 26.7 % over 252 points (limit 25 % against the shipped tables) | median <= 25 % per table type |

## Sign-off gates, CI sample grid (tests/signoff.test)

Rows written 2026-12-17 17:14:07 UTC.

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4072 %: sta 1134 ps, ngspice 27.18 ps (s3_A fall, hdll mux2_1, 0.8 ns); 48 of 48 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2374 %: sta 7778 ps, ngspice 314.3 ps (s1_A rise, hd nand2_1, 0.8 ns); 16 of 16 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd inv_2, 0.05 ns); 48 of 48 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.49 ps (s1_A rise, hdll o21ai_1, 0.8 ns); 16 of 16 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.47 ps (s1_A rise, hdll xor2_1, 0.2 ns); 16 of 16 values out | max(10 %, 2 ps) |

## Performance goals (make bench)

Nothing unmet (rows written 2026-12-17 17:15:36 UTC).

## Written libraries, all nine cells (make liberty; reports/liberty.md)

Rows written 2026-12-17 16:55:58 UTC.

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

## Sign-off gates, the whole grid (make signoff; reports/drivers.md, reports/rlc.md)

Rows written 2026-12-16 (make signoff -grid all at 3890a58; reports/drivers.md, reports/rlc.md).

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4114 %: sta 1144 ps, ngspice 27.15 ps (s3_A fall, hd nand3_1, 0.8 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2418 %: sta 7815 ps, ngspice 310.4 ps (s1_A rise, hdll o21ai_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd inv_2, 0.05 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.58 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.54 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on tree behind hd buf_8 (sta with the kit's Liberty of buf_8) | 7 | +10.05 %: sta 58.71 ps, ngspice 53.35 ps (s1_A fall, hd buf_8, 0.8 ns); 1 of 18 values out | max(10 %, 2 ps) |
