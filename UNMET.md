# Figures not yet met

One row per figure an issue names that the project does not meet yet, with its measured value.
No release is cut while a row stands.

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4019 %: sta 1145 ps, ngspice 27.8 ps (s3_A rise, hd, 0.05 ns); 36 of 36 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2287 %: sta 7494 ps, ngspice 313.9 ps (s1_A rise, hdll, 0.05 ns); 12 of 12 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd, 0.05 ns); 36 of 36 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.376 ps (s1_A rise, hd, 0.05 ns); 12 of 12 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.357 ps (s1_A rise, hdll, 0.2 ns); 12 of 12 values out | max(10 %, 2 ps) |
