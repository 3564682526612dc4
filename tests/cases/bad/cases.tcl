# Manifest of the bad-input corpus, run by tests/bad_inputs.test. One `case` per line:
#   case FILE ARGS error {MESSAGE}   exit 1; stderr is "wovel: MESSAGE" (paths relative to the
#                                    input's and the output's folder); nothing written or left
#   case FILE ARGS accept {SPEC}     exit 0, no warning
#   case FILE ARGS warn {SPEC}       exit 0, SPEC's `warnings {{LINE KIND MESSAGE} ...}` exactly
# FILE is relative to this folder (copied into a scratch folder before the run; a name that does
# not exist is passed as it is; a name ending in / is made a folder). ARGS follow
# `wovel reduce IN -out @OUT -report @REP` (left out when ARGS give -out/-report); in ARGS @IN is the
# input copy, @INDIR its folder, @DIR the output folder (it holds a folder `sub` and a file
# `plain.txt`), @OUT and @REP the default outputs, @INLINK a symbolic link to IN made in @DIR.
# SPEC: pins (the report's ports, in order), driver, elmore {PIN SECONDS ...} (hand values, SPEF) or
# subckt NAME (SPICE: the reference is ngspice AC on the same file; `lines {A B}` gives ngspice
# only those lines of it; `tscale T` bounds its Elmore delays when total R times total C is far
# too loose), rdrive OHMS (the reference's), json {KEY VALUE ...} (top-level report keys).
# Hand Elmore (SPEF, ideal step at the driver, plus -rdrive times the total C): T(k) = sum over
# grounded capacitors j of C(j) * R(driver->k path shared with driver->j path); coupling to
# another net counts as grounded, a capacitor between two nodes of the net adds nothing (both
# ends are at 1 at DC).
# Where the expectation differs from what the tool prints, the manifest holds the correct one.

# ==== SPICE numbers (SPICE rules: suffixes, no octal, no hex, finite) ====
# 0x10 is no SPICE number (no hex)
case sp_num_hex.sp {} error {sp_num_hex.sp:3: element 'R1': not a SPICE number: '0x10'}
# a word after the scale suffix that is no unit name is a typo
case sp_num_typo.sp {} error {sp_num_typo.sp:6: element 'C2': not a SPICE number: '10pz'}
# 1.2.3f is no number
case bad_number.sp {} error {bad_number.sp:4: element 'C1': not a SPICE number: '1.2.3f'}
# 1e400 overflows a double: FILE:LINE, not inf
case sp_num_overflow.sp {} error {sp_num_overflow.sp:5: element 'C1': out of the range of a double: '1e400'}
# a scale suffix that pushes the value past a double (1e305t)
case sp_num_overflow_suffix.sp {} error {sp_num_overflow_suffix.sp:4: element 'R2': out of the range of a double: '1e305t'}
# NaN is no value
case sp_num_nan.sp {} error {sp_num_nan.sp:4: element 'R2': not a SPICE number: 'NaN'}
# inf is no value
case sp_num_inf.sp {} error {sp_num_inf.sp:6: element 'C2': not a SPICE number: 'inf'}
# 1e-400 underflows: an error, not a silent 0
case sp_num_underflow.sp {} error {sp_num_underflow.sp:6: element 'C2': out of the range of a double: '1e-400'}
# a {parameter} value is not evaluated
case sp_num_param.sp {} error {sp_num_param.sp:3: element 'R1': not a SPICE number: '{rval}'}
# a bad value on a '+' continuation line is blamed on that line (4), where the text is
case sp_num_on_continuation.sp {} error {sp_num_on_continuation.sp:4: element 'R1': not a SPICE number: '1.2.3k'}
# a negative capacitor in an input
case sp_neg_c.sp {} error {sp_neg_c.sp:6: element 'C2' has negative value -2f}
# a negative resistor in an input
case negative_r.sp {} error {negative_r.sp:4: element 'R2' has negative value -5}
# R = 0 is a short, not an RC element
case zero_r.sp {} error {zero_r.sp:4: resistor 'R2' has value 0: a short is not an RC element}
# 08 is eight, 010 ten, 0100 a hundred (checked against ngspice, which reads them so)
case acc_decimal.sp {} accept {subckt dec pins {a b c} driver a}
# suffixes and units, each setting one sink's Elmore (Elmore 0.5 ps to 3 ns: tscale 1e-8 s for ngspice)
case acc_suffixes.sp {} accept {subckt units pins {a b c d e f} driver a tscale 1e-8}
# -rdrive takes a SPICE suffix (1k puts 1000 ohm before the net: 36 ps of its ~44 ps at sink b)
case acc_gnd.sp {-rdrive 1k} accept {subckt g pins {a b c} driver a rdrive 1000 json {rdrive 1000}}

# ==== SPICE structure and truncation ====
# truncated mid-subckt: the element cut in its node list, the file without .ends
case sp_trunc_mid_element.sp {} error {sp_trunc_mid_element.sp:6: element 'C2' needs two nodes and a value}
# a dangling '+' at the end: the continuation that should hold C2's value is empty
case sp_trunc_dangling_plus.sp {} error {sp_trunc_dangling_plus.sp:6: element 'C2' needs two nodes and a value}
# truncated in the .subckt line (a name, no pins)
case sp_trunc_subckt_line.sp {} error {sp_trunc_subckt_line.sp:2: .subckt needs a name and at least one pin}
# missing .ends: names the .subckt line
case missing_ends.sp {} error {missing_ends.sp:2: missing .ends for subckt 'n'}
# .end before the subckt's .ends
case sp_end_before_ends.sp {} error {sp_end_before_ends.sp:2: missing .ends for subckt 'n'}
# a '+' with nothing to continue
case sp_plus_first.sp {} error {sp_plus_first.sp:2: continuation line '+' with nothing to continue}
# a .subckt opened inside another names both lines
case sp_nested.sp {} error {sp_nested.sp:5: nested .subckt inside 'n' (line 2)}
# .ends without .subckt
case sp_ends_without.sp {} error {sp_ends_without.sp:3: .ends without .subckt}
# no subckt at all: the error names the file's last line (3 lines, the last ends in a newline)
case sp_no_subckt.sp {} error {sp_no_subckt.sp:3: end of file: no .subckt found}
# an empty file
case sp_empty.sp {} error {sp_empty.sp:1: end of file: no .subckt found}
# a subckt without elements
case sp_no_elements.sp {} error {sp_no_elements.sp:2: net 'n' has no R or C element}
# a device the readers do not model (a diode)
case unknown_element.sp {} error {unknown_element.sp:4: unknown element 'D1' in subckt 'n': a net holds only R, C, L, K and G elements}
# a dot command inside the subckt
case sp_dot_inside.sp {} error {sp_dot_inside.sp:4: '.param' inside subckt 'n' is not supported: a net holds only R, C, L, K and G elements}
# m=2 changes the value: refused rather than ignored
case sp_m2.sp {} error {sp_m2.sp:4: element 'R2': unsupported parameter 'm=2'}
# subckt parameters
case sp_subckt_params.sp {} error {sp_subckt_params.sp:2: subckt parameters are not supported: 'params:'}
# ground as a pin
case sp_ground_pin.sp {} error {sp_ground_pin.sp:2: ground cannot be a pin of the net}
# a node on capacitors only (floating)
case floating_node.sp {} error {floating_node.sp:5: node 'x' is floating: no resistor path to pin 'a'}
# a lone capacitor-only pin: names the pin and its line (the .subckt line that declares it)
case sp_cap_only_pin.sp {} error {sp_cap_only_pin.sp:2: pin 'c' is floating: no resistor path to pin 'a'}
# '+' continuations of pins and values, across a comment line and an empty '+'
case acc_continuation.sp {} accept {subckt cont pins {a b c} driver a}
# ';' and '$' inline comments
case acc_inline_comments.sp {} accept {subckt cmt pins {a b c} driver a}
# 0, gnd and GND are ground
case acc_gnd.sp {} accept {subckt g pins {a b c} driver a}
# testbench lines (.temp, .param, V, R, X, C) around the subckt and a comment after .end
case acc_testbench.sp {} accept {subckt tbnet pins {drv s1 s2} driver drv}
# a testbench with .tran/.print and non-SPICE text after .end (ngspice gets the subckt's lines 4-11)
case acc_testbench_tran.sp {} accept {subckt tb2 pins {drv s1 s2} driver drv lines {4 11}}
# zero-value capacitors are legal
case acc_zero_cap.sp {} accept {subckt z pins {a b} driver a}
# a capacitor between two nodes of the net
case acc_float_cap.sp {} accept {subckt fc pins {a b c} driver a}
# r= values and the neutral m=1, tc1=0, tc2=0
case acc_r_param.sp {} accept {subckt rp pins {a b c} driver a}
# CRLF line endings
case acc_crlf.sp {} accept {subckt crlf pins {a b c} driver a}

# ==== SPICE names ====
# N1/n1, B/b, C/c are one node each (ngspice folds case); -driver a finds pin A
case acc_case_fold.sp {-driver a} accept {subckt Fold pins {A b C} driver A}
# R1 and r1 are one element name: a duplicate, as ngspice refuses
case sp_dup_element.sp {} error {sp_dup_element.sp:6: element 'r1' is defined twice in subckt 'n' (first at line 3); ngspice refuses that}
# pins a and A are one pin
case sp_dup_pin_case.sp {} error {sp_dup_pin_case.sp:2: pin 'A' listed twice}
# m and M are one node: a resistor from a node to itself
case sp_self_loop_case.sp {} error {sp_self_loop_case.sp:5: element 'R3' connects node 'm' to itself}

# ==== SPICE options: -net, -driver ====
# -net picks a subckt case-insensitively
case sp_two_subckts.sp {-net SECOND} accept {subckt second pins {a b} driver a}
# -net names a subckt that is not there: lists the ones found, at the last line (11)
case sp_two_subckts.sp {-net other} error {sp_two_subckts.sp:11: end of file: no subckt named 'other' (found: first, second)}
# -net skips another subckt holding devices the reader does not model
case acc_other_subckt.sp {-net rc} accept {subckt rc pins {a b c} driver a}
# -driver that is no pin
case sp_base.sp {-driver zz} error {sp_base.sp:2: -driver 'zz' is not a pin of subckt 'n' (pins: a, b)}

# ==== SPICE inductors, couplings (K) and VCCS (G) ====
# Reader errors only: the RLC accept decks (tests/cases/rlc/) are read by
# tests/parse.test, since this branch has no RLC reducer to run them through.
# L = 0
case sp_l_zero.sp {} error {sp_l_zero.sp:4: inductor 'L1' has value 0: an inductance must be > 0}
# L < 0 (its value on a continuation line; the element's line is named, as for R and C)
case sp_l_neg.sp {} error {sp_l_neg.sp:4: inductor 'L1' has value -1n: an inductance must be > 0}
# M and m are one node: an inductor from a node to itself
case sp_l_self.sp {} error {sp_l_self.sp:4: element 'L1' connects node 'M' to itself}
# L1 a-0, L2 b-0, L3 a-b: ground is a node of the loop; named around the loop from L1, at L3's line
case sp_l_loop.sp {} error {sp_l_loop.sp:7: inductors L1, L3, L2 form a loop of inductors only (no DC solution: G is singular)}
# two nodes joined by an inductor, reaching no pin and no ground
case sp_l_floating.sp {} error {sp_l_floating.sp:6: node 'x' is floating: no resistor or inductor path to a pin or to ground}
# K names an inductor of another subckt
case sp_k_missing.sp {} error {sp_k_missing.sp:6: coupling 'K1' names inductor 'L9', which is not in subckt 'n'}
# K names one inductor twice (before its L line: K is resolved at .ends)
case sp_k_same.sp {} error {sp_k_same.sp:3: coupling 'K1' names inductor 'L1' twice}
# a second K on a pair already coupled
case sp_k_twice.sp {} error {sp_k_twice.sp:7: coupling 'K2' couples 'L2' and 'L1', already coupled by 'K1' (line 6)}
# K names a resistor
case sp_k_not_inductor.sp {} error {sp_k_not_inductor.sp:6: coupling 'K1' names 'R2', which is not an inductor}
# k = 1
case sp_k_one.sp {} error {sp_k_one.sp:6: coupling 'K1' has k = 1: a coupling coefficient must be below 1 in magnitude}
# k = -1.2
case sp_k_big.sp {} error {sp_k_big.sp:6: coupling 'K1' has k = -1.2: a coupling coefficient must be below 1 in magnitude}
# k that is no number, on a continuation line (named there)
case sp_k_nan.sp {} error {sp_k_nan.sp:7: element 'K1': not a SPICE number: '0.5x'}
# k = 0.9, 0.9, -0.9 on three inductors: not positive definite (ngspice says so too); at the last K
case sp_k_not_pd.sp {} error {sp_k_not_pd.sp:6: mutual couplings of inductors L1, L2, L3 make their inductance matrix not positive definite (each |k| < 1 is not enough)}
# a VCCS whose output nodes are one node
case sp_g_self.sp {} error {sp_g_self.sp:6: element 'G1' drives node 'b' against itself: its output nodes are one node}
# POLY (on a continuation line: named there)
case sp_g_poly.sp {} error {sp_g_poly.sp:7: element 'G1': only the linear form 'Gname n+ n- nc+ nc- value' is supported, not 'POLY(1)'}
# VALUE=
case sp_g_value.sp {} error {sp_g_value.sp:6: element 'G1': only the linear form 'Gname n+ n- nc+ nc- value' is supported, not 'VALUE={V(c)*1m}'}
# an infinite transconductance
case sp_g_inf.sp {} error {sp_g_inf.sp:6: element 'G1': not a SPICE number: 'inf'}

# ==== SPEF numbers (IEEE 1481: decimal floats, no suffixes, no hex, finite) ====
# 20k: no suffix in SPEF
case spef_num_suffix.spef {} error {spef_num_suffix.spef:21: resistance '20k' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# 0x10: no hex
case spef_num_hex.spef {} error {spef_num_hex.spef:17: capacitance '0x10' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# 1e400 overflows
case spef_num_overflow.spef {} error {spef_num_overflow.spef:18: capacitance '1e400' is out of the range of a double}
# NaN
case spef_num_nan.spef {} error {spef_num_nan.spef:20: resistance 'NaN' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# inf
case spef_num_inf.spef {} error {spef_num_inf.spef:17: capacitance 'inf' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# 1e-400 underflows
case spef_num_underflow.spef {} error {spef_num_underflow.spef:21: resistance '1e-400' is out of the range of a double}
# a NaN total capacitance on the *D_NET line
case spef_total_nan.spef {} error {spef_total_nan.spef:12: total capacitance 'NaN' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# two-part value: neither a number nor a triplet
case spef_triplet_two.spef {} error {spef_triplet_two.spef:18: capacitance '1.5:2.0' is not a number or a triplet a:b:c}
# a triplet with a bad part
case spef_triplet_bad_part.spef {} error {spef_triplet_bad_part.spef:20: resistance '9:10:1x': '1x' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# a negative capacitance
case spef_neg_cap.spef {} error {spef_neg_cap.spef:18: negative capacitance -2.0}
# R = 0 in SPEF
case zero_r.spef {} error {zero_r.spef:19: resistor 2 between 'n:1' and 's:A' must be > 0 (got 0)}
# *C_UNIT 0 PF
case spef_cunit_zero.spef {} error {spef_cunit_zero.spef:8: *C_UNIT must be > 0, got '0'}
# a unit multiplier with a suffix
case spef_runit_suffix.spef {} error {spef_runit_suffix.spef:9: *R_UNIT: '1k' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# an unknown unit name
case unknown_unit.spef {} error {unknown_unit.spef:7: unknown unit 'ZF' in *C_UNIT (known: PF, FF)}
# 010 is ten, 08 eight in SPEF too
# elmore: s:A = 010*(01.0+02)f + 08*02f = 30f + 16f = 46 fs
case spef_acc_decimal.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 4.6e-14}}
# triplets: the third (worst) value is read
# elmore (pF, kohm; worst parts): s:A = 30*(1+2)f + 40*2f = 170 fs
case spef_acc_triplet.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 1.7e-13}}
# *C_UNIT 10 FF and *R_UNIT 0.5 KOHM scale every value
# elmore: C = 1f, 2f; R = 10, 20 ohm: s:A = 10*3f + 20*2f = 70 fs
case spef_acc_units.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}

# ==== SPEF structure and truncation (every section) ====
# truncated in the header: no net, at the last line
case spef_trunc_header.spef {} error {spef_trunc_header.spef:8: end of file: no *D_NET found}
# truncated mid-line in the header
case spef_trunc_header_midline.spef {} error {spef_trunc_header_midline.spef:9: bad unit line '*R_UNIT 1' (expected *R_UNIT <number> <unit>)}
# truncated in the name map
case spef_trunc_namemap.spef {} error {spef_trunc_namemap.spef:14: end of file: no *D_NET found}
# truncated mid-entry in the name map
case spef_trunc_namemap_midline.spef {} error {spef_trunc_namemap_midline.spef:14: bad *NAME_MAP entry '*2' (expected *<integer> <name>)}
# truncated in *PORTS
case spef_trunc_ports.spef {} error {spef_trunc_ports.spef:13: end of file: no *D_NET found}
# truncated mid-entry in *PORTS
case spef_trunc_ports_midline.spef {} error {spef_trunc_ports_midline.spef:14: bad *PORTS entry 'out' (expected <port> I|O|B ...)}
# truncated in the *D_NET line
case spef_trunc_dnet_line.spef {} error {spef_trunc_dnet_line.spef:12: bad *D_NET line (expected *D_NET <net> <total capacitance>)}
# truncated in *CONN
case spef_trunc_conn.spef {} error {spef_trunc_conn.spef:12: end of file: missing *END for net 'n'}
# truncated mid-entry in *CONN
case spef_trunc_conn_midline.spef {} error {spef_trunc_conn_midline.spef:15: bad *CONN entry '*I s:A' (expected *I <pin> I|O|B)}
# truncated in *CAP
case spef_trunc_cap.spef {} error {spef_trunc_cap.spef:12: end of file: missing *END for net 'n'}
# truncated mid-entry in *CAP
case spef_trunc_cap_midline.spef {} error {spef_trunc_cap_midline.spef:18: bad *CAP entry '2 s:A' (expected <id> <node> [<node>] <value>)}
# truncated in *RES (no *END)
case missing_end.spef {} error {missing_end.spef:11: end of file: missing *END for net 'n'}
# truncated mid-entry in *RES
case spef_trunc_res_midline.spef {} error {spef_trunc_res_midline.spef:21: bad *RES entry '2 n:1 s:A' (expected <id> <node> <node> <value>)}
# truncated mid-number (2e)
case spef_trunc_number.spef {} error {spef_trunc_number.spef:21: resistance '2e' is not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}
# a later net truncated while the first is complete: the file is cut, an error
case spef_trunc_second_net.spef {} error {spef_trunc_second_net.spef:24: end of file: missing *END for net 'm'}
# an unclosed /* swallows the *END
case spef_unclosed_comment.spef {} error {spef_unclosed_comment.spef:12: end of file: missing *END for net 'n'}
# a *D_NET inside an unfinished one: names both lines
case spef_dnet_in_dnet.spef {} error {spef_dnet_in_dnet.spef:21: *D_NET starts before the *END of net 'n' (line 12)}
# the same when the unfinished net is one -net skips
case spef_dnet_in_dnet.spef {-net m} error {spef_dnet_in_dnet.spef:21: *D_NET starts before the *END of net 'n' (line 12)}
# a net before the units
case spef_dnet_before_units.spef {} error {spef_dnet_before_units.spef:10: *D_NET before *C_UNIT and *R_UNIT}
# *END outside a net
case spef_end_outside.spef {} error {spef_end_outside.spef:6: *END outside a *D_NET}
# a header line that is no keyword
case spef_header_junk.spef {} error {spef_header_junk.spef:6: unexpected 'bogus' in the header}
# *CAP after *RES
case spef_cap_after_res.spef {} error {spef_cap_after_res.spef:19: *CAP after *RES}
# only an *R_NET: no detailed net
case spef_rnet.spef {} error {spef_rnet.spef:16: end of file: no *D_NET found}
# an *R_NET asked for by -net
case spef_rnet.spef {-net n} error {spef_rnet.spef:12: *R_NET 'n' is not supported: only detailed nets (*D_NET)}
# a *RES id that is not an integer
case spef_res_id_bad.spef {} error {spef_res_id_bad.spef:21: bad *RES entry '-2 n:1 s:A 20': id '-2' is not an integer}
# a bad *CONN direction
case spef_bad_dir.spef {} error {spef_bad_dir.spef:15: bad direction 'X' for pin 's:A' (expected I, O or B)}
# a *CONN pin twice
case spef_conn_dup.spef {} error {spef_conn_dup.spef:15: pin 'd:Y' listed twice in *CONN}
# a *CAP between two nodes of other nets
case spef_cap_foreign.spef {} error {spef_cap_foreign.spef:19: capacitance on node 'x:1' that is not part of net 'n'}
# a floating internal node
case floating_node.spef {} error {floating_node.spef:20: node 'n:2' is floating: no resistor path to pin 'd:Y'}
# a lone capacitor-only pin: named at its *CONN line
case spef_cap_only_pin.spef {} error {spef_cap_only_pin.spef:16: pin 's2:A' is floating: no resistor path to pin 'd:Y'}
# '//' and '/* */' comments, across lines and mid-line; "/*" inside a string is text
# elmore: s:A = 10*(1+2)f + 20*2f = 70 fs (the commented-out entries add nothing)
case spef_acc_comments.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}
# *CONN attributes, *N coordinates and *PORTS are read past
# elmore: s:A = 10*3f + 20*2f = 70 fs (*L pin loads are not wire capacitance)
case spef_acc_conn_attrs.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}
# CRLF line endings
# elmore: s:A = 10*3f + 20*2f = 70 fs
case spef_acc_crlf.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}
# coupling caps to another net are grounded (either node order); one inside the net adds nothing
# elmore: ground C n:1 = 1+0.5, s:A = 2+0.3; s:A = 10*3.8f + 20*2.3f = 84 fs
case spef_acc_coupling.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 8.4e-14}}
# zero-value capacitors (ground and coupling) are legal
# elmore: s:A = 10*2f + 20*2f = 60 fs
case spef_acc_zero_cap.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 6e-14}}

# ==== SPEF inductors (*INDUC, *L_UNIT; SPEF has no mutual inductance) ====
# *INDUC of 0
case spef_l_zero.spef {} error {spef_l_zero.spef:22: inductor 1 between 'n:1' and 's:A' must be > 0 (got 0)}
# a triplet reads as its worst: 0.5:0.4:0 is 0
case spef_induc_triplet_zero.spef {} error {spef_induc_triplet_zero.spef:22: inductor 1 between 'n:1' and 's:A' must be > 0 (got 0.5:0.4:0)}
# a triplet of two parts
case spef_induc_triplet_bad.spef {} error {spef_induc_triplet_bad.spef:22: inductance '1:2' is not a number or a triplet a:b:c}
# an inductor from a node to itself
case spef_l_self.spef {} error {spef_l_self.spef:23: inductor 1 connects 'n:1' to itself}
# three *INDUC entries in a triangle: at the one that closes it
case spef_l_loop.spef {} error {spef_l_loop.spef:24: inductors *INDUC 1, *INDUC 2, *INDUC 3 form a loop of inductors only (no DC solution: G is singular)}
# two internal nodes on an inductor, reaching no pin: named at the first line of the first
case spef_l_floating.spef {} error {spef_l_floating.spef:19: node 'n:2' is floating: no resistor or inductor path to a pin or to ground}
# *INDUC with no *L_UNIT in the header
case spef_induc_no_lunit.spef {} error {spef_induc_no_lunit.spef:20: *INDUC without *L_UNIT in the header}
# *RES after *INDUC
case spef_res_after_induc.spef {} error {spef_res_after_induc.spef:21: *RES after *INDUC}
# an unknown *L_UNIT
case spef_lunit_bad.spef {} error {spef_lunit_bad.spef:10: unknown unit 'XH' in *L_UNIT (known: HENRY, MH, UH, NH, PH)}
# *L_UNIT 1 NH in an RC net
# elmore: s:A = 10*(1+2)f + 20*2f = 70 fs
case spef_acc_lunit_nh.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}
# *L_UNIT 2 PH in an RC net
# elmore: 70 fs
case spef_acc_lunit_ph.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}

# ==== SPEF names ====
# name map with :index suffixes; coupling to the mapped other net grounded
# elmore: all C 5.5f behind 10 ohm; u_s1:A = 55f + 20*2f = 95 fs; u_s2:A = 55f + 5*(1+1.5)f + 30*1.5f = 112.5 fs
case spef_acc_namemap.spef {} accept {pins {u_drv:Y u_s1:A u_s2:A} driver u_drv:Y elmore {u_s1:A 9.5e-14 u_s2:A 1.125e-13}}
# -net picks the second net by its mapped name
# elmore: C *10:3 = 0.5 + 1.0 (coupling), u_s1:B 0.5: u_s1:B = 8*2f + 12*0.5f = 22 fs
case spef_acc_namemap.spef {-net other_net} accept {pins {u_s2:Y u_s1:B} driver u_s2:Y elmore {u_s1:B 2.2e-14}}
# a name-map reference missing from the map (in *CONN)
case missing_map_entry.spef {} error {missing_map_entry.spef:27: name map has no entry *2 (in '*2:Y')}
# the net's own name missing from the map
case spef_map_missing_net.spef {} error {spef_map_missing_net.spef:16: name map has no entry *7 (in '*7')}
# nets n and N, nodes n:1 and N:1 are different (case-sensitive); n:1-N:1 coupling grounded
# elmore: C n:1 = 1+0.5, s:A 2: s:A = 10*3.5f + 20*2f = 75 fs
case spef_case_nets.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7.5e-14}}
# -net N reads the upper-case net, not n
# elmore: C N:1 = 0.5+0.5, S:A 0.5: S:A = 5*1.5f + 30*0.5f = 22.5 fs
case spef_case_nets.spef {-net N} accept {pins {D:Y S:A} driver D:Y elmore {S:A 2.25e-14}}
# n:01 and n:1 are two names, two nodes (no integer folding of the suffix)
# elmore: s:A = 10*4f + 5*3f + 20*2f = 95 fs
case spef_acc_leading_zero.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 9.5e-14}}
# pins u1:A and U1:A collide in SPICE (case folded): an error at the second pin's *CONN line
case spef_pin_collide_case.spef {} error {spef_pin_collide_case.spef:16: pins 'u1:A' and 'U1:A' of net 'n' are the same SPICE node 'U1_A' (SPICE folds case; ':' and '/' become '_')}
# port u1_A and pin u1:A collide after ':' -> '_': an error at the second pin's *CONN line
case spef_pin_collide_colon.spef {} error {spef_pin_collide_colon.spef:16: pins 'u1_A' and 'u1:A' of net 'n' are the same SPICE node 'u1_A' (SPICE folds case; ':' and '/' become '_')}
# a pin whose SPICE name would hold ';' (a SPICE comment): an error at its *CONN line, not at a line of OUT
case spef_pin_semicolon.spef {} error {spef_pin_semicolon.spef:15: pin 's\;x:A' cannot be a SPICE node: ';' starts a comment in SPICE}
# a port named GND would be SPICE ground: an error at its *CONN line, not at a line of OUT
case spef_port_gnd.spef {} error {spef_port_gnd.spef:15: pin 'GND' would be SPICE ground ('0' and 'gnd' are ground): it cannot be a pin of the written subckt}
# the same with OUT in a new folder: the folder is not left behind
case spef_port_gnd.spef {-out @DIR/newdir/o.sp} error {spef_port_gnd.spef:15: pin 'GND' would be SPICE ground ('0' and 'gnd' are ground): it cannot be a pin of the written subckt}

# ==== SPEF drivers and options ====
# a *P port with direction I drives
# elmore: u1:A = 10*3f + 20*2f = 70 fs
case spef_acc_port_in.spef {} accept {pins {in u1:A} driver in elmore {u1:A 7e-14}}
# a *P port with direction O is a load
# elmore: out = 10*4f + 20*2f = 80 fs; u2:A = 10*4f + 30*1f = 70 fs
case spef_acc_port_out.spef {} accept {pins {u1:Y out u2:A} driver u1:Y elmore {out 8e-14 u2:A 7e-14}}
# no driver: an error listing the pins
case spef_no_driver.spef {} error {spef_no_driver.spef:12: net 'n' has no driver: no *I pin with direction O and no *P port with direction I among d:Y I, s:A I; name one with -driver}
# no driver, fixed by -driver
# elmore from s:A: d:Y = 20*1f (n:1) + 30*0 = 20 fs
case spef_no_driver.spef {-driver s:A} accept {pins {s:A d:Y} driver s:A elmore {d:Y 2e-14}}
# two drivers: an error naming both with their lines
case spef_two_drivers.spef {} error {spef_two_drivers.spef:12: net 'n' has 2 drivers: d1:Y (line 14), d2:Y (line 15); name one with -driver}
# two drivers, fixed by -driver
# elmore from d2:Y, all 4f behind 40 ohm: d1:Y = 160f + 10*1f = 170 fs; s:A = 160f + 20*2f = 200 fs
case spef_two_drivers.spef {-driver d2:Y} accept {pins {d2:Y d1:Y s:A} driver d2:Y elmore {d1:Y 1.7e-13 s:A 2e-13}}
# -driver also takes the SPICE form of the pin (d2_Y)
# elmore: as above
case spef_two_drivers.spef {-driver d2_Y} accept {pins {d2:Y d1:Y s:A} driver d2:Y elmore {d1:Y 1.7e-13 s:A 2e-13}}
# a *P port I and an *I pin O are two drivers
case spef_port_and_pin_drivers.spef {} error {spef_port_and_pin_drivers.spef:12: net 'n' has 2 drivers: in (line 14), d:Y (line 15); name one with -driver}
# fixed by -driver in
# elmore from in: d:Y = 10*3f + 10*0 = 30 fs; s:A = 30f + 20*2f = 70 fs
case spef_port_and_pin_drivers.spef {-driver in} accept {pins {in d:Y s:A} driver in elmore {d:Y 3e-14 s:A 7e-14}}
# -driver that is no *CONN pin
case spef_two_drivers.spef {-driver s:B} error {spef_two_drivers.spef:12: -driver 's:B' is not a *CONN pin of net 'n' (pins: d1:Y O, d2:Y O, s:A I)}
# -net unknown: lists the nets found, at the last line
case spef_case_nets.spef {-net x} error {spef_case_nets.spef:36: end of file: no *D_NET named 'x' (found: n, N)}
# -net is case-sensitive in SPEF
case spef_base.spef {-net N} error {spef_base.spef:22: end of file: no *D_NET named 'N' (found: n)}

# ==== warnings: legal but suspicious ====
# *D_NET total off the *CAP sum by more than 1 %
# elmore: s:A = 10*3f + 20*2f = 70 fs
case spef_warn_total_cap.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14} warnings {{12 TOTAL_CAP {*D_NET 'n' declares total capacitance 3.2 but its *CAP entries sum to 3 (+6.67 %)}}}}
# within 1 %: no warning
# elmore: 70 fs
case spef_total_cap_within.spef {} accept {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14}}
# two nets of one name: the first is read
# elmore: 70 fs (the second net would give 99*1f = 99 fs)
case spef_warn_dup_net.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14} warnings {{24 DUP_NET {net 'n' appears again (first at line 12); the first is read}}}}
# two subckts of one name (n, N): the first is read (ngspice gets lines 2-7)
case sp_warn_dup_subckt.sp {} warn {subckt n pins {a b} driver a lines {2 7} warnings {{8 DUP_SUBCKT {subckt 'N' is defined again (first at line 2); the first is read}}}}
# a duplicate *RES id: both read
# elmore: 20 || 20 = 10 ohm: s:A = 10*3f + 10*2f = 50 fs
case spef_warn_dup_res_id.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 5e-14} warnings {{22 DUP_ID {*RES id 2 is used twice in net 'n' (first at line 21)}}}}
# a duplicate *CAP id: both read
# elmore: 70 fs
case spef_warn_dup_cap_id.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 7e-14} warnings {{18 DUP_ID {*CAP id 1 is used twice in net 'n' (first at line 17)}}}}
# a *RES to a pin missing from *CONN: an internal node, warned about
# elmore: all 4f behind 10 ohm: s:A = 40f + 20*2f = 80 fs
case spef_warn_res_not_in_conn.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 8e-14} warnings {{23 RES_PIN_NOT_IN_CONN {*RES 3 connects to 'x:A', which is not in the *CONN of net 'n'}}}}
# three warnings, in file order
# elmore: C n:1 = 2f, s:A 2f: s:A = 10*4f + 20*2f = 80 fs
case spef_warn_many.spef {} warn {pins {d:Y s:A} driver d:Y elmore {s:A 8e-14} warnings {{12 TOTAL_CAP {*D_NET 'n' declares total capacitance 5 but its *CAP entries sum to 4 (+25 %)}} {19 DUP_ID {*CAP id 2 is used twice in net 'n' (first at line 18)}} {25 DUP_NET {net 'n' appears again (first at line 12); the first is read}}}}

# ==== command-line options (checked before anything is read) ====
# -rdrive 0.5k on a SPEF input
# elmore: s:A = 500*(1+2)f + 10*3f + 20*2f = 1570 fs
case spef_base.spef {-rdrive 0.5k} accept {pins {d:Y s:A} driver d:Y elmore {s:A 1.57e-12} json {rdrive 500}}
# -order 010 is ten (decimal), reported as the number 10
case sp_base.sp {-order 010} accept {subckt n pins {a b} driver a json {order 10 q 5}}
# -order 0
case sp_base.sp {-order 0} error {-order must be a whole number from 1 to 999999, got '0'}
# -order -1
case sp_base.sp {-order -1} error {-order must be a whole number from 1 to 999999, got '-1'}
# -order abc
case sp_base.sp {-order abc} error {-order must be a whole number from 1 to 999999, got 'abc'}
# -order 1.5
case sp_base.sp {-order 1.5} error {-order must be a whole number from 1 to 999999, got '1.5'}
# -order below the port count: q = 0
case sp_base.sp {-order 1} error {order 1 is below the port count 2 of net 'n': q = floor(order/ports) = 0 block iterations}
# -order and -tol together
case sp_base.sp {-order 4 -tol 0.01} error {give -order (a fixed order) or -tol (the automatic order's tolerance), not both}
# -tol 0
case sp_base.sp {-tol 0} error {-tol must be a number between 0 and 1 (0.001 is 0.1 %), got '0'}
# -tol 1
case sp_base.sp {-tol 1} error {-tol must be a number between 0 and 1 (0.001 is 0.1 %), got '1'}
# -tol abc
case sp_base.sp {-tol abc} error {-tol must be a number between 0 and 1 (0.001 is 0.1 %), got 'abc'}
# -tol NaN
case sp_base.sp {-tol NaN} error {-tol must be a number between 0 and 1 (0.001 is 0.1 %), got 'NaN'}
# -rdrive -5
case sp_base.sp {-rdrive -5} error {-rdrive must be a resistance >= 0 ohm (SPICE suffixes allowed), got '-5'}
# -rdrive abc
case sp_base.sp {-rdrive abc} error {-rdrive must be a resistance >= 0 ohm (SPICE suffixes allowed), got 'abc'}
# -rdrive 1e400
case sp_base.sp {-rdrive 1e400} error {-rdrive must be a resistance >= 0 ohm (SPICE suffixes allowed), got '1e400'}
# -rdrive 0x10 (no hex)
case sp_base.sp {-rdrive 0x10} error {-rdrive must be a resistance >= 0 ohm (SPICE suffixes allowed), got '0x10'}
# an unknown option
case sp_base.sp {-foo 1} error {unknown option '-foo' (known: -order, -tol, -method, -out, -net, -driver, -rdrive, -report)}
# an option without its value
case sp_base.sp {-order} error {option '-order' needs a value}

# ==== output places ====
# OUT is IN
case sp_base.sp {-out @IN} error {-out 'sp_base.sp' is the input file: it would be overwritten}
# OUT is IN through another spelling
case sp_base.sp {-out @INDIR/../in/sp_base.sp} error {-out '../in/sp_base.sp' is the input file: it would be overwritten}
# OUT is a symbolic link to IN
case sp_base.sp {-out @INLINK} error {-out 'inlink.sp' is the input file: it would be overwritten}
# -report is IN
case spef_base.spef {-report @IN} error {-report 'spef_base.spef' is the input file: it would be overwritten}
# -report is OUT
case sp_base.sp {-report @OUT} error {-out and -report name the same file 'o.sp'}
# -report is OUT through another spelling
case sp_base.sp {-report @DIR/sub/../o.sp} error {-out and -report name the same file 'o.sp'}
# OUT is a folder
case sp_base.sp {-out @DIR/sub} error {-out 'sub' is a folder: give a file name}
# OUT ends in '/': it names a folder (that does not exist yet)
case sp_base.sp {-out @DIR/newout/} error {-out 'newout/' is a folder: give a file name}
# -report is a folder
case sp_base.sp {-report @DIR/sub} error {-report 'sub' is a folder: give a file name}
# -report under a regular file: no folder can be made there
case sp_base.sp {-report @DIR/plain.txt/r.json} error {-report 'plain.txt/r.json': 'plain.txt' is a file, not a folder}
# -report two levels under a regular file
case sp_base.sp {-report @DIR/plain.txt/deeper/r.json} error {-report 'plain.txt/deeper/r.json': 'plain.txt' is a file, not a folder}
# OUT under a regular file
case spef_base.spef {-out @DIR/plain.txt/o.sp} error {-out 'plain.txt/o.sp': 'plain.txt' is a file, not a folder}
# -out empty
case sp_base.sp {-out {}} error {-out is required}
# IN missing
case no_such_file.sp {} error {input 'no_such_file.sp' does not exist}
# IN is a folder
case in_folder/ {} error {input 'in_folder' is a folder, not a file}
# bad input with OUT in a new folder: the folder is not made
case zero_r.sp {-out @DIR/newdir/o.sp} error {zero_r.sp:4: resistor 'R2' has value 0: a short is not an RC element}
