# Wovel

SPICE-in, SPICE-out RC wire reducer for sky130 sign-off at the lowest supply both standard-cell
libraries ship (ss_n40C_1v44), behind sky130_fd_sc_hd and sky130_fd_sc_hdll drivers. It reads an
RC net from SPICE or SPEF, builds PRIMA-form MNA matrices, reduces them by block Arnoldi with a
port-preserving congruence, proves passivity with numbers, reports Elmore delay and moments per
sink, and writes the reduced net back as a SPICE `.subckt` that drops in for the original.

## The two commands (a fresh machine; they install what is missing, then build)

    make demo     # reduce the default net tests/cases/tree.spef to out/tree_reduced.sp
    make check    # every test; ends with "N passed, N failed"

Both run `make setup` first: it `apt-get install`s `tcl tcl-dev libeigen3-dev tcllib g++ make`
when missing (as root, or through sudo) and checks that `ngspice` (45) and `sta` (OpenSTA) are on
PATH, as on the project's machines. `$PDK_ROOT` must hold `sky130A` and `sky130_fd_sc_hdll`;
tests that need a kit they cannot find say `nokit: <reason>`. Runs of ngspice and sta use
`WORKERS` processes (default `nproc`/2): `make check WORKERS=2`. CI (`.ci/run`) installs the
same packages, runs `make check` with an empty HOME and prints UNMET.md.

Packages: everything the issue names is served by Debian 13 (Tcl 8.6.16, Eigen 3.4.0, tcllib
2.0); nothing was substituted.

## `wovel reduce`

    bin/wovel reduce IN -order N -out OUT.sp ?-net NAME? ?-driver PIN? ?-rdrive OHMS? ?-report OUT.json?

- IN: a SPICE file with an RC `.subckt` (R and C only; suffixes f p n u m k meg g t a mil and
  trailing units such as `pF`/`kohm`; `+` continuations; `*`, `;` and `$` comments; the subckt
  named by -net, else the first), or a SPEF file (IEEE 1481; *C_UNIT PF/FF, *R_UNIT OHM/KOHM,
  the name map, the *D_NET named by -net, else the first). Coupling capacitance to another net
  is grounded (OpenSTA does the same at factor 1); within the net it stays a capacitor.
- Bad input stops with `FILE:LINE: message`: an unknown element, a missing `.ends` or `*END`, an
  unknown unit, a floating node (no resistor path to the pins), R <= 0, a value that is not a
  number. Nothing is written to OUT or the report then; OUT is written through a temporary file,
  re-read, and renamed only when it reads back with the input's name and pins.
- Pins: a SPICE input keeps its subckt pins in order. A SPEF input's pins are its *CONN pins,
  the driver (direction O) first, then the others in file order, named `inst:pin` -> `inst_pin`
  (`:` and `/` become `_`) in OUT.sp. The driver is the first pin unless -driver names one.
- Reduction: q = floor(order / ports) block iterations (q = 0 is an error). The Krylov space is
  built on the port-terminated G at s0 = 0 (so DC moments stay exact), the basis is
  [[I, 0], [0, U]] so that the pins stay real nodes, and U is chosen so that U·1 = 1 (every row
  of the reduced G sums to zero: no resistor to ground is written). The reduced deck has
  ports + rank(U) nodes, at most (q + 1)·ports. Elements come from stamp inversion and are
  printed with `%.17g`; negative R and C are part of the model.
- Report (stdout, and JSON with -report; SI units): per sink, Elmore delay and moments
  m1..mK (K = 2q-1, the moments the method claims for RC in impedance form) of the original and
  of the written deck, from an ideal step at the driver behind -rdrive ohms, with relative
  errors; passivity of the written deck: `re_y_ratio` (min over ω of λmin of the Hermitian part
  of the port admittance over max λmax), `re_y_omega` (rad/s), `re_y_lambda_min` (S),
  `crossings` (validated imaginary eigenvalues of the even pencil with ω > 0), `band_ratio`,
  `g_sym_min_eig` = λmin(Ĝ+Ĝᵀ), `c_min_eig` = λmin(Ĉ).

## Sign-off (`bin/wovel signoff`, `make signoff`; tests/signoff.test runs it)

On the project's test nets (`tree`: 3 sinks, 253 nodes; `line`: 3 mm of met1, 301 nodes), each
read as SPICE and as SPEF, both driver families, input transitions 0.05/0.2/0.8 ns:
1. moments: every claimed moment of the reduced deck within 1 % at every sink; the original's
   Elmore within 1 % of an O(n) tree walk and of ngspice AC on the SPICE copy;
2. passivity of the written deck: ratio >= -1e-9 and no crossing;
3. delay and slew per sink and edge, full vs reduced, ngspice 45 at transistor level behind
   inv_2 of each family with inv_2 receivers (ss, -40 C, 1.44 V), within max(5 %, 2 ps);
4. OpenSTA wire delay per sink (timing edge driver pin -> sink pin, `dmp_ceff_two_pole`) against
   the full ngspice run's wire delay (sink 50 % - driver pin 50 %), within max(10 %, 2 ps).
reports/spine.md lists every gate with its measured worst value and limit.

Conventions: edges are named by the sink's transition (`rise` = sink rising). The input ramp
and measured slews follow each library's header, read at run time: ramp 0-100 % =
t·slew_derate_from_library / (upper - lower threshold), slew = measured 20-80 time / derate.
The hdll cells come from the kit's CDL (M lines -> sky130_fd_pr X devices with w, l, m; the CDL's
placeholder sa/sb/sd are dropped: keeping them moved hdll inv_2 delays by up to 28 %). The
model file is the `ss` section of the kit's combined library, written into the run folder.
Each ngspice run has one thread (`.spiceinit`), its own worker folder, and a time-step cap of
min(2 ps, input ramp / 40). A run that fails or misses a measurement is an error.

## Layout

- `tcl/wovel/`: the package (readers, net model, tree walk, reduce/report/writer, gates, benches,
  OpenSTA driver, net generator, config). `config.tcl` holds the product's own values.
- `ext/`: the `wovelkern` C++ extension on Eigen (kernels in `kernels.cpp` include no tcl.h;
  `glue.cpp` converts Tcl_Obj <-> Eigen and turns every exception into a Tcl error).
- `decks/stage.sp.tmpl`: the transistor-level stage bench. `sta/wire_delays.tcl`: the sta script.
- `tests/`: tcltest files run by `tests/all.tcl`; `tests/cases/` nets the project writes
  (`tree`, `line` generated from the corner's tech LEF by `tclsh tests/cases/generate.tcl`),
  `tests/golden/` reports of `wovel reduce`.
- Test-only hooks: `reduce_net -fault_max_blocks N` and `-fault_swap_ports {a b}` (the planted
  faults of tests/faults.test); the command line has neither.
