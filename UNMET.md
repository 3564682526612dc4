# Figures not yet met

One row per figure an issue names that the project does not meet yet, with its measured value.
No release is cut while a row stands.

| figure | issue | measured | limit |
|---|---|---|---|
| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +4114 %: sta 1144 ps, ngspice 27.15 ps (s3_A fall, hd nand3_1, 0.8 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on mesh_long (sta drops loop resistors) | 6 | +2418 %: sta 7815 ps, ngspice 310.4 ps (s1_A rise, hdll o21ai_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on rlc_tree (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 22.52 ps (s3_A rise, hd inv_2, 0.05 ns); 900 of 900 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled2 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.58 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on coupled3 (sta drops inductance) | 6 | -100 %: sta 0 ps, ngspice 4.54 ps (s1_A rise, hdll xor2_1, 0.05 ns); 300 of 300 values out | max(10 %, 2 ps) |
| sta wire delay vs ngspice on tree behind hd buf_8 (sta with the kit's Liberty of buf_8) | 7 | +10.05 %: sta 58.71 ps, ngspice 53.35 ps (s1_A fall, hd buf_8, 0.8 ns); 1 of 18 values out | max(10 %, 2 ps) |
| written hd Liberty cell_fall vs the shipped tables, median abs error | 8 | 27.1 % over 1989 points (worst -65.56%, o21ai_1 B1 when A1&A2) | 25 % |
| written hdll Liberty cell_fall vs the shipped tables, median abs error | 8 | 25.2 % over 2007 points (worst -54.13%, mux2_1 A1 when !A0&S) | 25 % |
| written hdll Liberty fall_transition vs the shipped tables, median abs error | 8 | 26.2 % over 2007 points (worst -60.51%, nand3_1 A) | 25 % |
