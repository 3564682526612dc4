# Wovel

SPICE-in, SPICE-out RC and RLC wire reducer for sky130 sign-off at the lowest supply both
standard-cell libraries ship (ss_n40C_1v44), behind sky130_fd_sc_hd and sky130_fd_sc_hdll
drivers. It reads an RC or RLC net (coupled lines with mutual inductance included) from SPICE or
SPEF, builds PRIMA-form MNA matrices, reduces them by block Arnoldi with a port-preserving
congruence (on RLC nets the split congruence SCT, which keeps the RLC structure), proves
passivity with numbers, reports Elmore delay and moments per sink, and writes the reduced net
back as a SPICE `.subckt` that drops in for the original.

## The two commands (a fresh machine; they install what is missing, then build)

    make demo     # reduce the default net tests/cases/tree.spef to out/tree_reduced.sp
    make check    # every test; ends with "N passed, N failed"
    make bench    # the performance bench (CI runs it after make check)
    make signoff  # every test net behind every driver arc (3,900 ngspice decks; out/*.md)
    make liberty  # the written driver libraries out/wovel_hd.lib, out/wovel_hdll.lib and checks 1-5
    make unmet    # UNMET.md from the rows this run measured and the committed ones (CI runs it)

All run `make setup` first: it `apt-get install`s `tcl tcl-dev libeigen3-dev tcllib g++ make time zlib1g-dev patch`
when missing (as root, or through sudo) and says which of `ngspice` (45), `sta` (OpenSTA) and
`yosys` is not on PATH, as they are on the project's machines. `$PDK_ROOT` must hold `sky130A`
and `sky130_fd_sc_hdll`. A test whose input is missing (a library of the kit, the corner's RCX
rules, ngspice, sta, yosys, the sign-off specification beside the checkout) fails with
`needs <input>: <reason>`, and its file prints `needs: FILE: ...` (tests/needs.tcl); no test is
ever skipped, and any skip fails the run. The made-up kit name `nokit` (`-lib nokit`) tests the
unknown-library error. `make check TESTS="arcs char"` runs some files. Runs of ngspice and sta
use `WORKERS` processes (default `nproc`/2): `make check WORKERS=2`. CI (`.ci/run`) installs
the same packages, runs `make check` and `make bench` with an empty HOME, then every shared case
(the folder `../shared/cases` beside the checkout, or beside a local clone's origin, or
`$WOVEL_SHARED_CASES`; a case without a runner, or no such folder, fails: c-direct-runs by
tests/known_answers.tcl, c-output-folder by tests/output_folders.tcl (every option below that
names a file, given an existing folder, the same with a trailing `/` and a new name ending in
`/`: a non-zero exit naming the option and the path, nothing left behind; 44 runs, 3 s, each
refused before any work),
c-missing-kit by tests/missing_inputs.tcl, which runs `make check`
with an empty kit folder, with sky130A alone, for each of ngspice, sta and yosys with that tool
off PATH, and with the specification missing (`WOVEL_SPEC_FILE` naming no file), each time the
files that declare the missing input, and requires a non-zero exit, no skipped test and a
failure naming the input in every file that needs it), makes UNMET.md from what it measured and
prints it.

Files the commands write: every option that names a file a command writes (`reduce -out` and
`-report`, `characterize -out` and `-report`, `cells -json`, `arcs -json`, `libcheck -report`,
`signoff -report`, `-rlc_report` and `-drivers_report`, `unmet -out`, and the rows file in the
`-unmet` folder of libcheck and signoff) goes through one check before any work starts
(`::wovel::check_out_files`): a folder (or a name ending in `/`) given as a file is an error, and
so are a path under a file, a folder that is not writable, an input of the run (reduce's IN,
libcheck's libraries) and two options naming one file. The error names the option and the path,
the exit status is 1, and nothing is made. Each file is written through a temporary file beside
it that is renamed only when it is complete; a rename that would land in a folder fails, naming
the path, and removes the temporary file.

Packages: what the project uses is served by Debian 13 (Tcl 8.6.16, Eigen 3.4.0, tcllib 2.0,
zlib 1.3.1 for the hdll Liberty's gzip, GNU time, patch) or comes with the machine (ngspice 45,
OpenSTA, Yosys). CharLib, which issue 1 names as a peer characteriser (PyPI `charlib` 1.0.0,
not a Debian package), is neither installed nor replaced: the peer comparison is not built
(below).

## What is not built

These items of issue 1 and of the sign-off specification have no code, no test and no report;
each is a row of UNMET.md (reports/unmet/not_built.rows) until it is built, and tests/spec.test
fails when a limit, fault or corner of the specification is neither built nor on that list:
- CharLib as a peer characteriser of the seven drivers, with the table differences (issue 1,
  priority 2, item 8; limit `peer_vs_project`).
- Embedded passive state-space blocks as the PRESS paper describes them, with the positive-real
  Riccati equation solved by the Schur method (issue 1, priority 3, item 9; limits
  `hamiltonian_imag_rel`, `riccati_residual`, `kyp_lmi`), and with them planted fault 6, a
  non-passive block inserted without the split formulation
  (`nonpassive_state_space_block_without_split`).
- A whole routed design checked on its paths and in a flat run with reduced nets against full
  nets (limits `design_path`, `design_crossing`, `design_payoff`): the bench reduces every net of
  the routed gcd, nothing more.
- Sparse reduction by node elimination and sta reading the project's annotation (limits
  `eliminated_vs_full`, `sta_annotated_vs_spice`).
- Driver tables from extracted cell netlists (`shipped_median_extracted`).
- The corners tt_025C_1v80 and ff_100C_1v95: only their RC pairs are configured.
- Check 3's pin-capacitance and max_transition windows as bounds fixed before measuring: the
  capacitance window (0.85-1.42) is the spread it judges widened 10 % each way, and the
  max_transition window's upper end (1.12) the largest measured ratio widened 10 % (its lower
  end, 0.5, is issue 8's "at least half"); the specification asks them replaced.

## UNMET.md

The one list of what is not met, made by `bin/wovel unmet` (`make unmet`; CI runs it after the
tests and the bench and prints it) from rows files: each producer writes the rows of the
figures it measured and missed, with the values it measured, to a folder (`WOVEL_UNMET_DIR`,
default build/unmet): tests/liberty.test (the CI sample's cells the characterisation left out),
tests/signoff.test (the sta gates the sample's nets leave unmet) and `make bench` (goals). The
full runs, too long for CI, write theirs with `-unmet DIR` (`make liberty`, `make signoff`: out/unmet)
and their committed copies in reports/unmet/ are read with reports/unmet/not_built.rows. A
source without a rows file is a row itself. Accuracy gates (check 2's unseen points, check 4's
kit median, check 5's timed paths) are never rows: a miss fails the run.

## `wovel reduce`

    bin/wovel reduce IN -out OUT.sp ?-order N | -tol T? ?-method sct|prima? ?-net NAME? ?-driver PIN? ?-rdrive OHMS? ?-report OUT.json?
    bin/wovel reduce --help

### Formats, numbers and names
- SPICE (any file that does not start with `*SPEF` and is not named `*.spef`): a `.subckt` of
  R, C, L, K (mutual inductance) and linear G (VCCS) elements, the one named by -net, else the first; lines outside it (a testbench) are not
  the net. ngspice's rules: names fold case (`N1` and `n1` are one node, `R1` and `r1` one
  element), `0` and `gnd` are ground, `*` starts a comment line, `;` and a word-initial `$` an
  inline comment, `+` continues a line. Numbers: decimal mantissa and exponent, then a scale
  (`t g meg k m u n p f a mil`, any case) and a unit name (`ohm ohms f h v a s hz`); no octal
  (`010` is ten, `08` is eight) and no hex (`0x10` is an error); a value that overflows or
  underflows a double is an error. An element name used twice in the subckt is an error
  (ngspice refuses it); a second subckt of the same name is a warning and the first is read.
  `Lname n1 n2 value` (or `l=value`) must be > 0; `Kname Lx Ly k` couples two inductors of the
  subckt (before or after their L lines), |k| < 1, and every group of coupled inductors must
  have a positive definite inductance matrix; `Gname n+ n- nc+ nc- value` only in that linear
  form (no POLY, no VALUE=). Mutual inductance (K) exists only in SPICE.
- SPEF (IEEE 1481): the *D_NET named by -net, else the first; names are case-sensitive as the
  standard says (`net:1` and `NET:1` are two nodes); the name map, `//` and `/* */` comments,
  `*C_UNIT` PF/FF, `*R_UNIT` OHM/KOHM, `*T_UNIT` NS/PS, `*L_UNIT` HENRY/MH/UH/NH/PH (a unit of
  0 is an error). Numbers are the standard's decimal floats only (no scale suffixes, no hex; `010`
  is ten); a `best:typical:worst` triplet reads as its worst (sign-off is at the slow corner).
  Coupling capacitance to another net is grounded (OpenSTA does the same at factor 1); within
  the net it stays a capacitor. A `*D_NET` opened before the previous one's `*END` is an error.
  `*INDUC` (after `*RES`, lines as in `*RES`) holds inductors between nodes of the net; SPEF has
  no mutual inductance. `*R_NET`, `*D_PNET` and `*R_PNET` are not read.
- Inductors, either format: an inductor from a node to itself is an error at its line; a loop
  made of inductors only (ground is a node of it; no DC solution) is an error at the inductor
  that closes it, naming the loop. A node must reach the driver or ground through resistors in an RC net; in a net with
  inductors or VCCS it must reach some pin or ground through resistors and inductors (the quiet
  line of a coupled bus reaches no driver). Each such DC component without the driver or
  ground (a quiet line) is held at 0 V at its first pin while the driver switches, as its own
  driver at rest would hold it: in the moments, the order choice and the report (`held`).
- Driver: SPICE, the first subckt pin. SPEF, the one `*I` pin with direction O or `*P` port
  with direction I (a `*P` port with direction O is an output of the design: a load); a net
  with none or several is an error naming them, unless -driver names the pin (`inst:pin` or
  its SPICE form `inst_pin`).
- Pins in OUT.sp: SPICE pins as written; SPEF pins with `:` and `/` turned into `_`. A pin that
  SPICE could not keep (`0`/`gnd`, a `;`, a leading `$`, an `=`, or two pins that become one
  node) is an error at the pin's line.
- Warnings (stderr as `wovel: warning: FILE:LINE: ...`, counted in the JSON report): a *D_NET
  total capacitance off the sum of its *CAP entries by more than 1 %, two nets or subckts of one
  name, a *RES, *CAP or *INDUC id used twice, a *RES or *INDUC to a pin missing from *CONN.
- Errors: `FILE:LINE: message` of the user's file (the physical line of a continued value),
  exit status 1. Every option value and output path is checked before anything is read or
  written (the output files' check, above): OUT must differ from IN and from -report, a folder
  (or a name ending in `/`) given as a file is an error, and OUT and the report are written
  through temporary files that are renamed only when everything succeeded; a failed run leaves
  no file and no folder behind.

### Order, kept nets, the model
- Without -order, q grows one block at a time until every sink's 50 % delay and 20-80 % slew of
  the reduced model's step response (its own poles and residues, an ideal step at the driver
  behind -rdrive) changes by less than -tol (default 0.001 = 0.1 %) between q and q+1; q is
  chosen, and the report gives q, the last change and every step. Past q = 40 the run stops
  with an error naming the last change (give -order or a larger -tol). With -order N,
  q = floor(N / ports) (q = 0 is an error); -order and -tol together are an error. On RLC nets
  the step response comes from the reduced descriptor's complex poles and residues (modes faster
  than 1e-9 of the slowest count as instantaneous). A quiet line's peak noise (max |v| per volt of
  step) is reported but does not steer the order: it is set by the first picoseconds of the
  step, an edge no driver makes. On coupled2 (s2_A, q = 1..20) it moved between 0.65 and 0.93
  of the step under an ideal step (-rdrive 0), and between 0.015 and 0.034 behind -rdrive 2000,
  where delay and slew settled to 1e-3 at q = 1 (under the ideal step the automatic order goes
  on to q = 16, a kept deck). ngspice on the written decks of q = 1..4 agreed within 1e-3 under
  both conditions (from q = 5 the deck is the input net, `kept`, and the peak reported is still
  the reduced model's; tests/rlc.test rlc-peak-*). The sign-off measures noise behind real
  drivers. Behind an ideal step (-rdrive 0) an RLC line
  rings and the order may not settle: give the driver's resistance (-rdrive) or -order.
- When the reduced model would not have fewer nodes and fewer elements than the input, OUT.sp
  holds the input net unchanged (same name and pins, internal nodes renamed) and the report
  says `kept` with both sizes; otherwise `reduced`.
- The Krylov space (PRIMA, s0 = 0) is built on one sparse factorisation of the driven net: the
  conductance matrix with the driver held (ideal step) or with 1/-rdrive at the driver. That
  factorisation also gives the original's moments. The space is the same as for any resistive
  termination of the ports, so DC moments stay exact and 2q moments are matched at every pin.
- The basis is in PACT form: pin columns that are 1 at their own pin, 0 at the others and
  harmonic inside the net (they come from the first Krylov block), and interior columns that
  vanish at the pins and are G-orthonormal, with the interior C diagonalised. The reduced G is
  then block diagonal: the net's exact DC admittance between the pins (no resistor to ground
  at a pin unless the net has resistors to ground) and one conductance to ground per internal
  state, each state coupled to the pins by capacitors only. Products with G are taken along
  the elements, which keeps a 1e6-node chain's reduced Elmore within 1e-12 of the tree walk.
- Elements come from stamp inversion and are printed with `%.17g`; negative C is part of the
  model (passive as a whole, see the report).

### RLC nets: `-method sct|prima`
- MNA: x = [v; i_L], G = [[N, E], [-Eᵀ, 0]] (KVL rows negated, so G + Gᵀ = blockdiag(2N, 0)),
  C = blockdiag(Q, H) with M = k·sqrt(L1·L2) in H. One sparse LU of the driven G (driver held or
  behind -rdrive, quiet lines held) gives the Krylov space and the original's moments.
- `sct` (default on a net with an inductor): W = blockdiag(V_v, V_i), V_i = orth(inductor rows of
  the Krylov basis), V_v = [pins | orth(node rows, E·V_i)] (the augmentation that keeps Ĝ
  nonsingular at s0 = 0), and every direction the driven reduced system cannot see (N̂z = 0 and
  Êᵀz = 0, relative 1e-6) gets Eᵀ·V_v·z added to V_i. Ĉ = blockdiag(Q̂, Ĥ), Ĝ = [[N̂, Ê], [-Êᵀ, 0]]:
  passive and reciprocal by construction; claims 2q moments (m0..m_{2q-1}).
- `prima`: one basis of the whole state (currents scaled by a typical resistance), pins kept as
  states; claims q moments on an RLC net; not reciprocal (the report's `reciprocity` shows it).
  On an RC net the two methods are the same congruence and write the same deck.
- What OUT.sp holds (SCT), each group one equation of the reduced model:
  - R and C between the pins and internal nodes: the node block N̂ and Q̂ by stamp inversion
    (an element of value -M_ij between i and j, the row sum to ground);
  - `Lj wj 0 l_j`: reduced current j. Ĥ is diagonalised (l_j its eigenvalues) and a
    pin-preserving change of node coordinates makes Ê = [0; I; 0], so node wj's voltage is the
    voltage across reduced inductor j: l_j di_j/dt = v(wj), and i_j leaves node wj. No K, no
    loop of inductors, a DC operating point exists;
  - the other internal nodes: their resistive coupling to the pins and wj nodes removed by a
    harmonic extension (Kron), then one conductance and one capacitance to ground each (Q and N
    diagonalised), coupled to the rest by capacitors.
- What OUT.sp holds (PRIMA on RLC): every reduced state a node; R and C from the symmetric parts,
  and the skew part of Ĝ as VCCS `Gk i 0 j 0 S_ij` (current S_ij·v(j) leaving node i).
- Wovel's readers read every element the writer writes (R, C, L, K, G): moments, passivity
  and reciprocity are measured on the written, re-read deck.
- Report (stdout, and JSON with -report; SI units): status and sizes; the order choice; per
  sink the Elmore delay and moments m1..mK (K = 2q-1) of the original and of the written deck,
  from an ideal step at the driver behind -rdrive ohms, with relative errors, and the reduced
  model's 50 % delay and 20-80 % slew; passivity of the written deck: `re_y_ratio` (min over ω
  of λmin of the Hermitian part of the port admittance over max λmax), `re_y_omega` (rad/s),
  `re_y_lambda_min` (S), `crossings` (validated imaginary eigenvalues of the even pencil with
  ω > 0), `band_ratio`, `g_sym_min_eig` = λmin(Ĝ+Ĝᵀ), `c_min_eig` = λmin(Ĉ) (on the written
  deck's MNA, inductor currents included), `reciprocity` = max|Y-Yᵀ|/max|Y| of the port
  admittance at 0.1, 1 and 10 over the largest Elmore delay; the warnings. Also `method`,
  `held` (pins held at 0 V) and per sink `peak` (a quiet line's peak noise per volt of step;
  0 for a driven sink). K = claimed - 1: 2q-1 for RC and SCT, q-1 for PRIMA on RLC.

### Benchmark (`make bench`, run by CI; figures in reports/bench.md)
Chains of 1e4/1e5/1e6 nodes, a 10-sink tree and a 4-sink mesh of 1e5 nodes, written as SPEF
that sta reads with no warning; each timed (wall, peak memory by GNU time, one process at a
time) in `wovel reduce` and in `sta` with the arnoldi calculator reading the same SPEF and
computing the delays. Checks: the chains' Elmore (original and reduced) against an exact O(n)
walk of the generator's values, the mesh's reduced Elmore against its sparse MNA solve, both
within 1e-6; every net of the routed gcd (tests/fixtures/gcd/gcd.spef, written by
OpenROAD-flow-scripts' Makefile for designs/sky130hd/gcd; `tests/fixtures/gcd/regenerate.sh`
remakes it, CI does not) through the automatic order: no written net larger than its input,
output-port nets driven from their cell pin. Goals not met are rows of UNMET.md.

## Sign-off (`bin/wovel signoff`, `make signoff`; tests/signoff.test runs it)

On the project's test nets (`tree`: 3 sinks, 253 nodes; `line`: 3 mm of met1, 301 nodes; and
the issue-6 nets `ladder`, `mesh`, `mesh_long`, `rlc_tree`, `coupled2`, `coupled3`, each at the
smallest order that passes gates 1-3 with a deck smaller than the net in nodes and elements),
each read as SPICE and as SPEF, both driver families, input transitions 0.05/0.2/0.8 ns:
1. moments: every claimed moment of the reduced deck within 1 % at every sink (a bus's quiet
   far ends included, its held near ends not; floor: 1e-6 of the net's largest moment of that
   order, for moments that are 0 by the net's structure); the original's
   Elmore within 1 % of an O(n) tree walk (RC trees only: on meshes and nets with inductors the
   gate is reported n/a with the walk's reason) and of ngspice AC on the SPICE copy (quiet
   lines held at 0 V there too); the written deck's Elmore, as reported, within 1 % of ngspice
   AC on that deck;
2. passivity of the written deck: ratio >= -1e-9 and no crossing;
3. delay and slew per switching sink and edge, full vs reduced, ngspice 45 at transistor level
   behind every driver arc (below) with inv_2 receivers (ss, -40 C, 1.44 V), within max(5 %, 2 ps);
   on a bus each quiet line's near end is held by an inv_2 with its input tied to VDD (output
   0 V) and its far end has a receiver; on nets with inductors the overshoot at the switching
   sinks, on buses the peak noise |v - 0 V| at the quiet far ends, full vs reduced within
   max(5 %, 10 mV) (issue 6; config.tcl). The SPEF copy of a bus has no K: its reduced deck is
   compared with the SPEF net itself, written unchanged;
4. OpenSTA wire delay per sink (timing edge driver pin -> sink pin, `dmp_ceff_two_pole`) against
   the full ngspice run's wire delay (sink 50 % - driver pin 50 %), within max(10 %, 2 ps). On
   the meshes (sta drops every loop-closing resistor) and the nets with inductors (sta drops
   `*INDUC` and times 0 ps wires) the gate misses: it is reported `unmet` with that reason,
   does not fail the sign-off, and each such net is a row of UNMET.md (the bound stays).
reports/spine.md lists every gate with its measured worst value and limit; reports/rlc.md the
issue-6 nets per family with every net's nodes and elements (`make signoff` writes both to out/).
A gate's worst value is the one nearest its limit (largest used/allowed; rlc.md's passivity
ratio is the smaller of the two decks'). Which value the reports and the UNMET.md rows give is
tested on unequal values given in both orders (tests/gates.test), and each UNMET row of the CI
sample against the worst of that run's own values (tests/signoff.test, signoff-7).

What guards the wiring (which run and which reference each gate compares): tests/wiring.test
runs the sign-off itself (inv_2, both families, all three transitions) on planted copies of
`tree` and `coupled2` in a scratch copy of the project, each with one format edited and the
other not. Each must fail exactly the gates, sinks, edges and sides its edit touches, and the
unedited nets must pass. Measured at the worst family and transition: gate 3, a sink 41 ps late
and another 44 ps early (26 and 34 ps allowed); Elmore against ngspice AC, +1.2 % and -1.2 %;
overshoot 12.9 mV and noise 13.6 mV, each side (10 mV allowed). Two patches fail it: the reduced
deck's run replaced by the full net's run, and the AC reference replaced by the report's own
Elmore; so does, measured once, the written deck's AC replaced by the input's.
Moments, the tree walk and reduced_elmore_vs_ngspice_ac compare two values of one net or one
written deck, which no input edit can set apart: they must pass on the edited nets, and three
patches of the reduction report each scale one value by 1.012 at one sink of `tree` and by
0.988 at another (the deck unchanged). The sign-off of `tree` alone must then fail exactly there,
each side, and nowhere else: the original's m2 (moments, 1.19 and 1.21 times the allowed); the
original's m1 (moments, the tree walk and AC on the SPICE copy, 1.19 to 1.21); the written deck's
m1 as read back (moments and AC on that deck, 1.20). Each of these wiring faults, measured once,
made the cases of the gates it touches fail: the moments gate given the reduced moments on both
sides, the tree walk replaced by the report's own Elmore, gate 1's AC reference replaced by it
(the patch above), the written deck's AC replaced by the deck's own reported Elmore, or that AC
compared with the original's Elmore. 108 ngspice decks and 36 sta runs; 140-190 s wall with 2
workers, the five patched runs (decks reused; 15 s each on all cases, 3 s on `tree` alone)
included.

Conventions: edges are named by the sink's transition (`rise` = sink rising). The input ramp
and measured slews follow each library's header, read at run time: ramp 0-100 % =
t·slew_derate_from_library / (upper - lower threshold), slew = measured 20-80 time / derate.
The hdll cells come from the kit's CDL (M lines -> sky130_fd_pr X devices with w, l, m; the CDL's
placeholder sa/sb/sd are dropped: keeping them moved hdll inv_2's cell_rise by -14 to -21 %,
its rise_transition by -26 to -29 % and its falling edge by up to +9 %, at the four hdll inv_2
points of c-direct-runs). The
model file is the `ss` section of the kit's combined library, written into the run folder.
Each ngspice run has one thread (`.spiceinit`), its own worker folder, and a time-step cap of
max(min(2 ps, input ramp / 40), min(10 ps, settle / 8000)): weak cells on large nets need
settles of 100-400 ns, and with 13.8 ns edges 10 ps moved delay and slew by at most 0.033 %
against 2 ps (20 ps: 0.12 %). A deck ngspice stops with "Timestep too small" runs again with a
cap 0.9 times as large, at most twice (the one runner's rule); any other failed run or missed
measurement is an error.

### Behind every driver (issue 7; reports/drivers.md)

The driver of a stage deck is any arc of any of the nine cells (config.tcl `drivers` and
`mapping_cells`) of either library, as `bin/wovel arcs` finds them by simulation: the input
ramp goes on the arc's pin, every other input is tied to the rail its `side` says, the output
drives the net, and the arc's sense names the output edges (both edges in every deck: the pin
rises, then falls). Receivers are inv_2 of the same library; a bus's quiet lines are held by
inv_2 (input at VDD) whatever drives the switching line. OpenSTA times the same arc with the
shipped Liberty of that cell (side inputs tied to constants, every other arc into the driver
pin disabled, its sense checked against the arc; a copy of the SPEF names the driver pin X
where the cell's output is X).

`-grid all` (the default of `bin/wovel signoff`, and `make signoff`): every test net x the 9
cells x 2 libraries x every arc (25 per library) x 3 transitions, each full and reduced (both
reduced decks; on the buses also the SPEF copy's full net): 3,900 ngspice decks and 1,200 sta
runs. `-grid sample` (CI: tests/signoff.test) runs inv_2 on every net, transition and family
and a fixed sample (signoff.tcl `sample`) of 20 arcs: every other cell in both libraries, both
senses, both senses of the non-unate pins (xor2_1 A/B, mux2_1 S), every net family, every
transition. Progress lines (stderr) come every 10 % of the decks; each log is written as its run ends,
and a rerun into the same `-rundir` does not simulate a deck whose text and complete log are
already there. The run ends with decks run, ngspice CPU seconds (GNU time per run) and wall time.
Measured here: the whole grid took 10,223 s of ngspice CPU, 2,140 s wall with 5 workers (the
150 full mesh_long decks the first 12 minutes), then 1,200 sta runs in under 2 min with 6; a
rerun that found every deck done took 100 s (536 s CPU, 6 workers). Every gate passed; the only misses are sta's, all
rows of UNMET.md. The CI sample is 220 decks and 68 sta runs: 170 s with 3 workers.

Settle: each deck allows the case's settle (sized on inv_2) times the arc's factor, measured by
the run itself: every arc drives `tree` at 0.2 ns with a 150 ns settle, and the factor is
max(1, 1.25 x its slowest 20-80 slew / the slowest of inv_2 of either library) (hd o21ai_1,
xor2_1, nor2_1 rise in 14.8 ns on tree against hdll inv_2's 5.2 ns). The nets (0.21-1.14 pF) are far
beyond the max_capacitance the kit's Liberty gives these one-stage cells (o21ai_1, xor2_1,
nor2_1: 0.054-0.085 pF), so their edges are slow; that is what the grid asks for.

Gate 4 behind a cell other than inv_2: sta times the kit's Liberty, which was not made from
these netlists (the kit-median comparison of the written libraries: inv_2's cell_fall off by a
20.4 % median in hd and 20.2 % in hdll), so a miss there is a figure not met,
reported `unmet` and listed in UNMET.md with its measured value; behind inv_2 on an RC tree a
miss fails the sign-off as before.

## Cells and the pair check (`bin/wovel cells`; tests/cells.test)

    bin/wovel cells ?-lib hd|hdll? ?-cells LIST? ?-json FILE?

For each cell (default: config.tcl's `drivers` inv_2 buf_8 nand3_1 o21ai_1 xor2_1 mux2_1
clkbuf_4 and `mapping_cells` nand2_1 nor2_1, the spec's lists) and each library (default both):
found in the corner Liberty, the transistor netlist (`::wovel::bench::cell_subckt`), the cell
LEF (`library` key `lef` in config.tcl)? Pin directions come from the netlist's structure (on
gates only: input; a non-supply pin on a drain or source: output; on a bulk terminal or named
VPWR/VGND/VPB/VNB: power when it touches only pfets, ground when only nfets) and from the LEF
(USE POWER/GROUND, else DIRECTION); the Liberty's pins (pg_pin types, pin directions) are
checked against both. hdll's CDL `*.PININFO` is cross-checked on signal pins; it marks every
supply `I`, which is printed as a note, not a failure. A cell that one library has (in any
view) and the other lacks is a "missing pair". Prints a table (direction per pin, `A:in`, or
`A:in/out/in` for netlist/LEF/Liberty when they differ), then `MISMATCH`, `MISSING` and `note`
lines; `-json` writes the same as JSON (atomically). Exit 1 on any missing view, pin or pair or
any direction mismatch; an unknown library (`-lib nokit`) is an error naming hd and hdll. The
nine cells pass in both libraries (2.2 s, most of it the two LEF files).

Tcl API (`::wovel::liberty`, `::wovel::techlef`, `::wovel::cells`):
- `liberty::read_header PATH`: the header dict as before (now through the C++ reader,
  stopping at the first cell: 3-4 ms per library).
- `liberty::read_cells PATH CELLS` (full names) and `liberty::family_cells FAMILY CELLS` (short
  or full names, cached per process): full name -> `area`, `pg_pins {NAME {pg_type T
  voltage_name V}}`, `pins {NAME {direction D ?function F? ?capacitance? ?rise_capacitance?
  ?fall_capacitance? ?max_capacitance? timing {ARC ...}}}`, each ARC `related_pin timing_sense
  timing_type ?when? tables {cell_rise {template T index_1 {..} index_2 {..} values {{row}
  ..}} cell_fall .. rise_transition .. fall_transition ..}` (every table group of the arc;
  numbers are doubles). A cell the library lacks is absent from the dict.
- `techlef::read_macros PATH CELLS`: full name -> `line class size {W H} pins {NAME {direction
  D use U line L}}` (the tech-LEF tokenizer; PORT/OBS geometry skipped).
- `cells::pair_check ?-lib L? ?-cells LIST? ?-liberty {FAMILY PATH}?` (the last for planted
  faults), `cells::report_text`, `cells::report_json`, `cells::netlist_pins FAMILY CELL`.

## Cell functions and timing arcs (`bin/wovel arcs`, issue 7; tests/arcs.test)

    bin/wovel arcs ?-lib hd|hdll? ?-cells LIST? ?-json FILE? ?-rundir DIR? ?-workers N?

For the cells inv_2 buf_8 nand3_1 o21ai_1 xor2_1 mux2_1 clkbuf_4 and the mapping cells nand2_1
nor2_1 of sky130_fd_sc_hd and sky130_fd_sc_hdll (default: all nine, both libraries):
- Pins from the cell's subckt (the bench's netlist: hd SPICE, hdll CDL mapped): supplies VPWR
  VGND VPB VNB; an input is a pin that reaches only transistor gates, the output the one pin that
  reaches only drains and sources. Structural; its name must also be Y or X (else an error).
- Truth table from the project's own DC runs (decks/dc_truth.sp.tmpl): one deck per cell at the
  sign-off corner (ss section, -40 C, 1.44 V) with 2^n instances, inputs tied to the rails, VPB on
  VPWR and VNB on VGND, output unloaded, one `.op`. Level >= 0.9 VDD is 1, <= 0.1 VDD is 0; a
  level between, or one that is not printed, fails the run naming cell, library and input
  vector. Rows are in binary order, the first input pin the most significant bit.
- Function: a minimal sum of products (Quine-McCluskey primes, the cover with fewest terms,
  then literals), literals in pin order, terms ordered by pin (positive literal, then negated,
  then absent), each term in parentheses, joined by ` | `. For all nine cells this is the
  shipped text itself, e.g. `(A0&!S) | (A1&S)`.
- Arcs: for each input pin (subckt order) and each assignment of the other inputs (binary
  order) under which the output differs between pin = 0 and pin = 1, one dict
  `pin A out Y sense negative_unate|positive_unate side {B 1 C 1} when B&C pin_sense ..`;
  `when` is the side assignment in Liberty syntax (empty on one-input cells), `pin_sense` the
  sense over the pin's arcs (`non_unate` when they differ). The sense comes from the simulated
  DC levels of the two rows that differ in the pin only: the DC table is the simulation that
  confirms it (no separate transient).
- Liberty expressions (shipped `function` and `when`) are parsed and evaluated by Wovel:
  `!` and postfix `'` invert, `^` xor, `&`, `*` and juxtaposition (`A B`, `A(B)`) and, `|`, `+` or,
  tightest first in that order, parentheses, constants 0 and 1.
- Comparison, each library's tables against the shipped Liberty of both libraries:
  functions by truth table (same output pin, same value on every vector). Arcs per input pin,
  with the shipped combinational timing groups of that related_pin: (1) the pin has arcs exactly
  when it has groups; (2) the set of arc senses equals the set of shipped timing_sense
  (non_unate counts as both); (3) a group with `when`: the when, over the other inputs (it must
  not depend on the pin), selects at least one state, each selected state is an arc with the
  group's sense; (4) when every group of the pin has a `when`, together they select exactly the
  arcs' states. hd ships no `when` on these cells (xor2_1: one positive and one negative group
  per pin, mux2_1: two on S), so (1)-(2) apply; hdll ships a `when` on every group of the
  multi-input cells, e.g. `(B&C)` on nand3_1 A, three groups on o21ai_1 B1, two per data pin of
  mux2_1, so (1)-(4) apply. A mismatch names cell, library and pin (and the arc's when); exit 1.
- Cache: per process, and in the run folder (`-rundir`, default a new temp folder): a cell whose
  deck in DIR/decks has the same text (it names the kit's model file and holds the cell
  netlist) and whose log there gives a complete table is not simulated again. A failed run
  leaves no log. At most `-workers` ngspice processes (default 2), each worker folder with its
  `.spiceinit` (one thread).
- API (`::wovel::arcs`): `truth_table FAMILY CELL ?-rundir DIR? ?-workers N? ?-ngspice P?`
  (dict: inputs output values volts margin deck cached run_ms), `function FAMILY CELL`,
  `arcs FAMILY CELL` (list of arc dicts), `run FAMILY CELLS ?opts?` (several cells in parallel),
  `check FAMILY ?-cells LIST? ?opts?`, `pins`, `expr_table EXPR PINS`, `sop VALUES PINS`,
  `table_arcs TT`, `compare_function TT SHIPPED`, `compare_arcs ARCS INPUTS SHIPPED`,
  `shipped FAMILY CELL`. The shipped cells come from one call site, `ShippedCells`, which
  calls `::wovel::liberty::family_cells` (the Liberty cell reader) when present and until then
  a private stand-in reading only pin direction, function and the timing groups' related_pin,
  timing_sense, timing_type and when.

Found (both libraries identical): functions inv_2 `(!A)`, buf_8 and clkbuf_4 `(A)`, nand3_1
`(!A) | (!B) | (!C)`, o21ai_1 `(!A1&!A2) | (!B1)`, xor2_1 `(A&!B) | (!A&B)`, mux2_1
`(A0&!S) | (A1&S)`, nand2_1 `(!A) | (!B)`, nor2_1 `(!A&!B)`; arcs inv_2 1, buf_8 1, nand3_1 3,
o21ai_1 5, xor2_1 4 (A and B non_unate), mux2_1 6 (S non_unate), clkbuf_4 1, nand2_1 2,
nor2_1 2: 25 per library; all agree with both shipped libraries. The unloaded DC levels sit
within 24 nV of their rails (worst: nand3_1, A=B=C=1, 23.9 nV in hd). The 18 DC runs take
2.5 s wall with 2 workers (4.5 s with one; about 0.25 s per run); reading the two shipped
libraries for the comparison another 1.6 s. Packages: nothing beyond the project's (tcllib's
json::write for -json); nothing substituted.

## Driver libraries (`bin/wovel characterize`, `make liberty`; issue 8)

    bin/wovel characterize -lib hd|hdll ?-cells LIST? -out FILE.lib ?-workers N? ?-report R.json? ?-grid N? ?-rundir DIR?

Writes a Liberty library of the nine cells (default) of one library from the project's own
ngspice runs of the kit's netlists; nothing in a table comes from the shipped Liberty.
- The kit-median gate per cell: each characterised cell's tables are compared with the shipped
  tables of the same cell (check 4's comparison, below), median |error| per table type; a cell
  past 25 % on any type (the specification's plain-netlist bound, not widened), or with a group
  the shipped cell lacks, is left out of the written library: stderr and the JSON report name
  it with its medians (`written false`, `left_out_reason`), the library's header comment lists
  it, and it is a row of UNMET.md (from the report: `::wovel::char::unmet_rows`) until it
  passes. A run that leaves out every cell writes nothing and is an error.
- Corner: the lowest-voltage corner both libraries ship, found from the kit's Liberty file names
  (ss_n40C_1v44; it must be the configured corner). Models, temperature and supply from it.
- Header: the shipped header's conventions (units, delay and slew thresholds,
  slew_derate_from_library, nominal process/voltage/temperature, default_max_transition,
  voltage_map, operating_conditions), read at run time.
- Cells: area from the cell LEF's SIZE; pg_pins VPWR/VGND (primary power/ground), VPB/VNB
  (nwell/pwell); pins with direction; `function` from the DC truth table (`wovel arcs`); input
  `capacitance` (mean of rise and fall), `rise_capacitance`, `fall_capacitance`: the charge the
  pin's source delivers over its whole rising / falling edge (ramp and settling) divided by the
  supply, under the pin's first arc at the grid's middle point; `max_transition` (inputs) and
  `max_capacitance` (output): the grid's ends. One `timing ()` per arc: `related_pin`,
  `timing_sense`, `timing_type : combinational`, and on a pin with several sensitising
  assignments (xor2_1 A/B, mux2_1 all pins, o21ai_1 B1) `when` and `sdf_cond` on each; tables
  `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` (index_1 input transition ns,
  index_2 load pF, values inline).
- Grids: N x N (default 9) or N x M (`-grid NxM`). Input transitions over the range of the
  shipped tables' index_1 (0.01-5 ns), spaced evenly in log(t + 0.1 ns): delay and transition
  bend against the input transition at the top of the range, and with plain log spacing (last
  interval 2.3-5 ns) bilinear interpolation missed direct runs at 3.39 ns by up to 7.9 % (hd
  inv_2 cell_fall on a 9 x 5 grid; 6.9 % with this spacing). Loads log-spaced from 0.5 fF to the
  cell's own largest load: a probe of
  every arc (two loads at 0.1 ns) gives each output edge's transition against load, and the
  largest load is where the weakest edge of any arc reaches the largest input transition.
- Runs: decks/char_arc.sp.tmpl, one deck per arc, input transition and three neighbouring loads,
  two cell instances per load, each edge from its own DC operating point (one input rises from
  0 V, the other falls from the supply): an edge that follows another keeps charge on the cell's
  internal nodes (hd xor2_1 B, A = 1, 5 ns / 0.5 fF: rise_transition 0.3555 ns after a rising
  edge and a 2 ns settle, 0.3276 ns from the DC start). The stage bench's conventions (ramp from
  the header's thresholds and derate; slews divided by the derate), settle 6 x the transition
  the probe predicts at the deck's largest load (at least 2 ns) with every edge checked to end
  within 1 % of a rail, time-step cap as the stage bench. Decks go through the one ngspice
  runner (tcl/wovel/runner.tcl: cache by deck text and complete log, a log written as each run
  ends, CPU seconds by GNU time, progress; a deck ngspice stops with "Timestep too small", a
  last step of 5e-24 s that 17 of 675 hdll decks hit once, is run again with a 10 % smaller
  cap, at most twice). One thread per ngspice run, one folder per worker; a point that fails
  or misses a measurement stops with an error naming the cell, arc and point; progress on
  stderr; finished decks are not run again.
- `::wovel::char::run_points FAMILY CELL ARC POINTS ?-subckt TEXT?` runs the characterisation's
  measurement at any points. `.ci/run` runs it on the shared case c-direct-runs (known answers
  from a deck that is not the project's, 16 points of hd and hdll inv_2 and nand2_1;
  tests/known_answers.tcl, limit max(5 %, 2 ps) per value; a missing, empty or unparsable case
  file fails), and tests/known_answers.test on its copy in tests/fixtures/c-direct-runs (worst
  value 0.17 of the limit).

### Checks of a written library (issue 8 checks 2-4; tcl/wovel/libcheck.tcl, reports/liberty.md)

    ::wovel::libcheck::run LIBFILE FAMILY ?-cells LIST? ?-rundir DIR? ?-workers N? ?-report F? ?-shipped PATH?
    ::wovel::libcheck::run_libraries {hd LIB hdll LIB} ?-rundir DIR? ?-workers N? ?-report reports/liberty.md?
    ::wovel::libcheck::cli -hd out/wovel_hd.lib -hdll out/wovel_hdll.lib -report reports/liberty.md   ;# exit status

`bin/wovel libcheck -hd LIB -hdll LIB ?-report F?` runs checks 2-4 and then checks 1 and 5
(tcl/wovel/paths.tcl: Yosys/ABC maps tests/cases/design/adder8.v onto the library's cells only,
sta times it with the project's SDC with no warning, and its three worst paths per input
transition are simulated in ngspice with the kit's cells, side inputs sensitising the arc sta
timed and the real fanout as load: within 10 %). `make liberty` writes out/liberty.md and
out/unmet/liberty.rows; reports/liberty.md and reports/unmet/liberty.rows are those for the two
9 x 9 libraries (every edge from its DC start; the direct runs of their own deck): 700 decks
each (1,077 s and 931 s ngspice CPU, 148 s and 129 s wall with 8 workers), the checks 321
decks (179 s CPU), 5.9 min wall in all. Found:
- the kit-median gate leaves out 5 of the 9 hd cells and 4 of the 9 hdll cells (UNMET rows with
  their medians): hd buf_8 (cell_rise 26.2 %, rise_transition 28.7 %, fall_transition 30.0 %),
  nand3_1 (cell_fall 26.4 %), o21ai_1 (cell_fall 28.7 %), xor2_1 (fall_transition 25.1 %),
  mux2_1 (cell_fall 39.8 %, fall_transition 38.6 %); hdll buf_8 (rise_transition 25.9 %,
  fall_transition 29.9 %), nand3_1 (cell_fall 26.5 %), xor2_1 (fall_transition 26.8 %), mux2_1
  (cell_fall 40.4 %, fall_transition 42.7 %). The kit's plain netlists give a fast falling edge
  against the shipped tables (on inv_2, which passes, cell_fall is off by a 20.4 % median in hd
  and 20.2 % in hdll; 22.4 % and 22.5 % over the written libraries); the bound stays 25 %.
  Written: hd inv_2, clkbuf_4, nand2_1, nor2_1; hdll inv_2, o21ai_1, clkbuf_4, nand2_1, nor2_1.
- on the written libraries every check passes: check 4's library medians hd 8.5 / 22.4 / 10.9 /
  16.4 % and hdll 7.4 / 22.5 / 13.0 / 18.4 % (cell_rise, cell_fall, rise_transition,
  fall_transition); check 2's worst relative errors are at points under 40 ps where the 2 ps
  floor rules (hd nor2_1 B fall_transition +16.1 %, 1.6 ps; hd inv_2 +15.3 %, 1.1 ps), and the
  largest of the per-cell worst values at a point of 40 ps or more is +2.9 %; the 18 timed paths
  are 2.2-6.3 % faster in ngspice than sta says (hd maps adder8 onto inv_2, nand2_1 and nor2_1).
- reports/liberty/wovel_hd_sample.lib and wovel_hdll_sample.lib: inv_2 and nand2_1 of each
  library on the same grid, as written.

CI (tests/liberty.test, tests/paths.test, tests/liberty_faults.test) characterises a fixed
sample afresh: inv_2, buf_8, clkbuf_4, xor2_1, nand2_1, nor2_1 of both libraries on a REDUCED
grid of 9 input transitions x 7 loads (the header says so), one characterisation shared by the
test files, and runs every check on it: about 14 min of CPU for both libraries (about 4.5 min
wall with 4 workers). The sample exercises the kit-median gate: buf_8 is left out of both
sample libraries and xor2_1 of hdll's (a row each in this run's UNMET rows, with the medians
measured); tests/liberty.test fails if a cell is written that misses, or left out that meets,
the bound, or if a left-out cell has no row with its values. On a 9 x 5 grid check 2 missed by
up to 6.9 % between load lines (hd inv_2 cell_fall at 3.91 ns / 5.7 fF).

Every reference value is a project ngspice run of the kit's cell (an area: its LEF); the shipped
Liberty is read only for check 4. The direct runs of checks 2 and 3 (tcl/wovel/direct.tcl,
decks/direct_edge.sp.tmpl) share no deck text, measurement or unit conversion with the
characterisation: one point per deck, two instances each starting from its DC operating point,
the waveforms written out and every threshold crossing found in Tcl between the computed time
points (exactly one crossing per level, else an error); the input's threshold interval read
back from its waveform must be the one asked for (0.1 %), the output must end within 0.5 % of
its rail (else the window grows 4 x) and its threshold interval must hold 40 time-step caps
(else the cap halves), at most 6 runs a point, counted. The output edge is named by the
waveform (which way the output moved), not by the written sense. The conventions are the
written library's own: time_unit, capacitive_load_unit and slew_derate_from_library of its
header (its thresholds must equal the kit header's). What the two share is not a measurement:
the kit's cell netlist (`::wovel::bench::cell_subckt`), the corner's model include, the worker
folders and the runner; the known answers guard these (tests/direct.test: the direct runs
against tests/fixtures/c-direct-runs, worst 0.17 of the limit). A fault planted in the
characterisation's own reading (a patch on a scratch copy, tests/liberty_faults.test (g), (h))
is caught twice: the characterisation's kit-median gate writes no library (every cell_fall 0.8
fast: hd inv_2 and nand2_1 cell_fall medians 36 % and 39 %; every transition multiplied by the
derate: hdll inv_2 left out), and the tables it measured, written anyway by the test, fail
check 2 on every cell_fall by about -20 %, or on every hdll transition by about -44 % (hd,
derate 1, is unchanged).
Groups are mapped to arcs from the written text alone: `related_pin`, the states the `when`
selects, or for a group without `when` the first side assignment under which the written
`function` follows the pin with the group's `timing_sense`.
- Check 2 (tables): per arc at least 10 points the fit never saw: the midpoints (log space) of
  the grid cells in the first, middle and last row and column (9 on a 9 x 9 grid), then 2 input
  transitions off the grid lines with 3 loads each (seeded per arc from `seed` and the arc's
  name; at least 15 % of a cell from any grid line), run as direct runs (all arcs in one pool),
  against the library's bilinear interpolation (OpenSTA's
  Table2 rule: linear in the index values, the edge cell extrapolated; checked against sta's
  `report_dcalc` lookups). Limit max(5 %, 2 ps) per table type (`cell_rise`, `cell_fall`,
  `rise_transition`, `fall_transition`) and arc; result per arc and type: worst error, where, verdict.
- Check 3, area: each cell's `area` against W x H of its MACRO's SIZE in the cell LEF, read by
  the check's own line reading (not the writer's LEF reader; the two agree on all 437 hd and 332
  hdll macros): within 0.0005 (W + H) + 0.0005^2 um2, what the LEF's 3-decimal W and H leave
  open (inv_2 1.380 x 2.720: 0.0021 of 3.7536 um2), so twice or half an area, or another cell's
  (cells differ by whole 0.46 um sites), fails; two cells of the same SIZE swapped cannot be
  told apart. The shipped Liberty's `area` is no reference: it differs from the LEF's W x H on
  1 hd and 25 hdll cells (hdll nand2_6: 3.7536 against 6.44 x 2.72 = 17.5168).
- Check 3: `timing_sense` and `when` by decks/pin_cap.sp.tmpl: the pin flipped under each state
  of the group, output levels read at the end of each edge (>= 90 % / <= 10 % of the supply);
  the simulated direction must be the written sense in every state (a state where the output
  does not move fails with its levels). Pin capacitance by a second method in the same deck: an
  ideal step through 50 kohm into the pin against the same step into 9 reference capacitors
  (0.25-64 fF; a linear RC's 50 % delay is R C ln 2), per edge; written / second must lie in
  0.85-1.42 (set from 0.935-1.295, measured over the 36 pins of the nine cells of both
  libraries before the edges started from DC, widened 10 % each way: the charge method counts
  the whole edge with the output's Miller charge, the 50 % delay only its first half; a factor of
  2 from either end leaves the window; the written libraries here measure 1.059-1.295 over their
  capacitances). `max_capacitance` and
  `max_transition` must equal the largest index_2 / index_1 of the tables (1e-5), and a direct
  run at (max_transition, max_capacitance) must give a largest output transition of 0.5-1.12 x
  max_transition (the lower end issue 8's "at least half"; the upper end the measured 1.019
  widened 10 %; measured 0.660-1.019, here 0.717-1.019).
- Check 4: at the written grid points inside the shipped grid (transitions compared as
  threshold times, so derates may differ), interpolated in the shipped table of the matching
  group (same related_pin and sense, the shipped `when` selecting the written state): median
  |error| per table type, per cell and per library, and the worst point. Gate: median <= 25 %
  per table type and library, an accuracy gate: a miss fails (`pass` 0, exit 1), it is never
  a row of UNMET.md. The cells the characterisation left out (its report beside the library)
  are the report's UNMET rows.
- Returns a dict with every verdict and the gates `check2 check3_sense check3_function
  check3_pins check3_caps check3_max check3_area check4`, `pass` (every gate), decks, ngspice
  CPU seconds, wall time. At most -workers ngspice processes
  (default 3), one thread each (`.spiceinit` per worker folder); finished direct-run decks are
  found in the run folder's cache.
- Tests: tests/libcheck.test (interpolation against sta, units, points, every gate just inside and
  just past each limit on each side, check 4 on shipped libraries and scaled copies, the pin
  deck; 5 s), tests/direct.test (the direct runs: crossings, known answers, units and derate,
  the growing window, failures as errors) and tests/liberty_faults.test (hd inv_2 + nand2_1 and
  hdll inv_2 characterised on the 9 x 9 grid and checked clean, then planted faults, each caught
  on its arc by its value: cell_rise/cell_fall swapped on nand2_1 A, capacitive_load_unit
  written 1 ff, inv_2 A's timing_sense flipped, one nfet's length doubled in the characterised
  netlist, max_capacitance min for max, a doubled rise_capacitance, the two patches of the
  characterisation's reader above, and a patch of the writer that writes every area twice W x H,
  caught on each cell; 2 min wall with 3 workers); tests/liberty.test edits the CI sample's
  areas (one cell twice, one half, inv_2 and clkbuf_4 swapped, just past the limit each side).

## Layout

- `tcl/wovel/`: the command layer (net handles, reduce/report/writer, gates, benches including
  `perfbench.tcl`, OpenSTA driver, net generator, config). `config.tcl` holds the product's own
  values. Issue 7: `cells.tcl` (pair check), `arcs.tcl` (DC truth tables, functions, arcs, the
  Liberty expression parser and the one arc check), `liberty.tcl` (header and cells through the
  C++ reader), `techlef.tcl` (tech LEF and cell macros), `bench.tcl` (stage decks behind any arc),
  `sta.tcl` (sta behind any arc), `signoff.tcl` (the driver grid and its reports). Issue 8:
  `char.tcl` (characterisation and the Liberty writer), `libcheck.tcl` (checks 2-4),
  `direct.tcl` (the checks' direct runs), `paths.tcl` (checks 1 and 5); `runner.tcl` is the
  ngspice deck runner of the stage bench, the characterisation, the direct runs and the pin
  decks (deck text and reading stay each caller's own).
- `ext/`: the `wovelkern` C++ extension on Eigen: one reader per format (`spice_reader.cpp`,
  `spef_reader.cpp`, sharing `reader_util.cpp`; `liberty_reader.cpp` for .lib and .lib.gz), the net held in compact arrays behind a handle
  (`net.hpp`), the O(n) tree walk (`treewalk.cpp`), reduction and moments (`reduce.cpp`), MNA
  checks and passivity (`kernels.cpp`), RLC MNA, SCT and PRIMA on RLC nets (`rlc.cpp`); none
  includes tcl.h. `glue.cpp` converts Tcl_Obj <->
  C++ and turns every exception into a Tcl error with an id. See ext/README.md.
- `bench/run.tcl`: `make bench`. `tests/fixtures/gcd/`: the routed gcd SPEF and its script.
- `decks/stage.sp.tmpl`: the transistor-level stage bench; `decks/dc_truth.sp.tmpl`: the DC
  truth-table deck of `wovel arcs`; `char_arc.sp.tmpl` the characterisation's, `direct_edge.sp.tmpl`
  the direct runs', `pin_cap.sp.tmpl` check 3's pin deck, `path.sp.tmpl` check 5's timed paths.
  `sta/wire_delays.tcl`: the sta script.
- `tests/`: tcltest files run by `tests/all.tcl`; `tests/cases/` nets the project writes
  (`tree`, `line`, `ladder`, `mesh`, `mesh_long`, `coupled2`, `coupled3`, `rlc_tree`, each as
  `.sp` and `.spef`, generated from the corner's tech LEF and OpenRCX rules by
  `tclsh tests/cases/generate.tcl tests/cases` or `make cases`; see "Test nets" below;
  `bad/` the malformed and awkward inputs with their expectations in `bad/cases.tcl`;
  `liberty/` hand-written Liberty fixtures: the generic syntax, a flipped pin direction, syntax
  errors, checked by tests/cells.test),
  `tests/golden/` reports of `wovel reduce`, `tests/fixtures/` files taken from elsewhere
  (`c-direct-runs/`: a copy of the shared case of that name), `tests/patches/` deliberate test
  bugs that tests apply to a scratch copy of the project (tests/patched.tcl),
  `tests/known_answers.tcl` the runner of the known-answer case c-direct-runs,
  `tests/output_folders.tcl` the runner of c-output-folder (tests/output_folders.test runs it).
- Planted faults: the product has no fault switch. A fault in the project's code is a patch in
  `tests/patches/` whose first lines say it is a deliberate test bug and what it breaks; a test
  applies it to a scratch copy of the project, builds the copy (only the patched object is
  compiled again) and runs it in a child tclsh (tests/patched.tcl), then checks what the copy
  wrote with the product's own gates, and the unpatched product's result clean:
  `reduce_one_block.patch` (PRIMA stops Arnoldi after one block while q and its claim stay:
  tests/faults.test fault-cut-*, fault-mesh-cut-*, fault-kernel-1),
  `reduce_ports_swapped_in_B.patch` (ports 1 and 2 exchange their columns of B: tests/faults.test
  fault-swap-*, fault-kernel-2), `sct_no_augmentation.patch` (SCT without E·V_i and the null
  fix: tests/rlc.test rlc-7.*), `paths_side_not_sensitising.patch` and `paths_load_x10.patch`
  (a timed-path deck with the first side input flipped, or ten times the SDC's port load:
  tests/paths.test paths-fault.1 and .2), `char_cell_fall_fast.patch` and
  `char_transition_times_derate.patch` (tests/liberty_faults.test (g), (h) and
  tests/known_answers.test), `signoff_reduced_run_is_reference.patch` and
  `signoff_ac_reference_is_own_elmore.patch` (the sign-off's wiring: tests/wiring.test wiring-6
  and -7), `report_original_m2_off.patch`, `report_original_elmore_off.patch` and
  `report_written_elmore_off.patch` (the reduction report's m2 of the original, its m1, or the
  written deck's m1 1.2 % off at two sinks of `tree`: wiring-8 to -10). Every one is caught on its
  value on the sink or arc it touches except the SCT fault, which no value can show: without the
  augmentation the driven reduced G is singular on every case measured (coupled2 and coupled3,
  q = 1..3, rdrive 0, 200, 2k and 20k ohm), so the model has no DC solution and no moments at s0 = 0
  to compare, and the reduction stops with WOVELKERN SINGULAR (the driven reduced G's reciprocal
  condition estimate not above 1e-14) before it writes anything; rlc-7.* assert that error, the
  matrix it names and that nothing is written. The estimate itself is rounding noise whose digits
  differ between machines (5e-68 to 2e-20 on one, nan on another): the tests print it and judge
  none of it.
  `files_write_into_folder.patch` (no output-path check, and the rename onto a folder) is caught
  by what the commands do: under it `reduce -out` and `unmet -out` exit 0 and leave the file
  inside the folder, or a file named after `NEW/`, and the c-output-folder runner fails every run
  (tests/output_folders.test outfolders-fault.1).
  Input faults stay edits of input copies: a SPEF's *C_UNIT (tests/faults.test), edited copies of
  `tree` and `coupled2` in a scratch copy's tests/cases (tests/wiring.test), a written Liberty
  file given as input (tests/liberty_faults.test (a)-(f)), a netlist's transistor length through a
  stage job's `cells` key (tests/driver_fault.test doubles the length of nand3_1's A pull-down in
  hd) or through `characterize -subckt` (tests/liberty_faults.test (d)). A patched build of the
  extension is kept in a cache folder (`WOVEL_PATCHED_CACHE`, else the system's temporary folder)
  under a key of the patch and every product file's path, size and time, so that the missing-input
  runs of CI copy it instead of compiling it again.

## Test nets (tests/cases, written by tcl/wovel/gen_nets.tcl)

Drawn on minimum-width sky130 metal of the ss_n40C_1v44 RC pair: R from the max tech LEF's
RPERSQ, ground C from its CPERSQDIST and EDGECAPACITANCE, coupling C per um from
rules.openrcx.sky130A.max.calibre ("Metal 6 OVER 0" for met5), inductance from the tech LEF's
WIDTH, THICKNESS and PITCH by Ruehli's (1972) partial self inductance of a bar and Grover's mutual
of parallel filaments. Each file's header gives its numbers (nodes, totals, Elmore delays, L, k).

| net | what | pins |
|---|---|---|
| tree, line | RC tree with three sinks; 3 mm met1 line | drv_Y s1_A .. |
| ladder | uniform met2 RC ladder, 600 sections | drv_Y s1_A |
| mesh | 25 x 6 met1/met2 mesh (loops), three sinks >= 20 % apart in Elmore | drv_Y s1_A s2_A s3_A |
| mesh_long | 100 x 4 mesh, 1496 nodes, one far sink | drv_Y s1_A |
| coupled2, coupled3 | 2 / 3 coupled met5 lines of 1.5 mm, 100 R-L sections each, K between facing sections | drv_Y drv2_Y (drv3_Y) s1_A s2_A (s3_A) |
| rlc_tree | met5 R-L trunk into two RC met4 branches, three sinks | drv_Y s1_A s2_A s3_A |

- A bus is one subckt and one SPEF `*D_NET` (all line ends in `*CONN`, each line's driver an O
  pin): Wovel reduces it as one multiport. A reader that takes the bus from SPEF must be told
  the driver (`-driver drv:Y`): the other lines' drivers are O pins too.
- SPEF has no mutual inductance: the SPEF copies carry `*INDUC` self inductances only; the K
  couplings are in the SPICE copies alone.
- OpenSTA reads every SPEF with no warning but drops `*INDUC`, so it sees the RLC nets cut after
  the first resistor of each line (report_parasitic_annotation: partially annotated drivers):
  sta is no reference on those nets; ngspice (the SPICE copies) is.
