# wovelkern — C++/Eigen readers and kernels for Wovel

`package require wovelkern` (0.1). Build: `make -C ext` (plain make, `-O2`, stubs-linked
against `tclstub8.6`, never `-march=native`); `make -C ext clean`. Tests:
`TCLLIBPATH="$PWD/tcl $PWD/ext" tclsh tests/kernel.test`.

Layers (namespace `wovel`, no tcl.h outside `glue.cpp`):
- `net.hpp`: the net model (`Net`: a `Network` of element arrays, node names and first lines,
  pin kinds and directions, the driver, warnings) and the readers' interface.
- `liberty_reader.cpp`: the Liberty reader (below).
- `spice_reader.cpp`, `spef_reader.cpp`: one reader per format, one pass over the file held in
  memory; `reader_util.cpp`: FILE:LINE errors, number rules, the node registry (open
  addressing over the names; SPEF internal nodes `net:N` are indexed by N), the floating check,
  the inductor checks (loops, positive definite coupling).
- `treewalk.cpp`: moments of a resistor tree by the O(n) path walk (no matrix, no solver).
- `reduce.cpp`: the driven system (one sparse factorisation: LDLᵀ with a leaves-first order for
  forests, AMD otherwise, LU when resistors are negative; one refinement step on a residual
  summed along the elements), moments, PRIMA block Arnoldi projected in PACT form, the step
  metrics of a dense model, the automatic order.
- `kernels.cpp`: MNA assembly, the dense MNA check, passivity (Re(Y) sweep, even pencil; on a
  net with inductors or VCCS the whole MNA state, the ports still the pins).
- `rlc.cpp` (`rlc.hpp`): nets with L, K or G. MNA with inductor currents (`assembleMna`), the
  quiet ports (`quietPorts`: the first port of each DC component without the driver or ground),
  moments on one sparse LU of the driven MNA (`mnaPortMoments`), block Arnoldi on the whole
  state, the two projections (SCT: split, augmented with E·V_i and the pins, null directions
  fixed; PRIMA: one basis), their realizations (SCT: R, C and one grounded L per reduced
  current; PRIMA: R, C and VCCS), step metrics of a dense descriptor from complex poles and
  residues (`descriptorStepMetrics`, with a quiet port's peak), the automatic order, the port
  admittance and the dense MNA check.
- `glue.cpp`: Tcl_Obj <-> C++, net handles, command registration; every exception becomes a
  Tcl error with `-errorcode {WOVELKERN <ID>}` (an Eigen assertion included: `wovel_eigen.hpp`).

## Liberty reader (`liberty_reader.cpp`, `liberty_reader.hpp`)
Generic Liberty: groups `name (args) { ... }` (the `{` may be on the next line), simple
attributes `name : value ;`, complex attributes `name (a, b, ...) ;` (values separated by
commas), `;` optional before a newline or `}`, `/* */` comments, backslash-newline
continuations (outside and inside quoted strings), quoted strings over lines (`\"` a quote).
One recursive-descent pass over the text in memory; quotes are stripped, values stay strings
(the Tcl layer makes numbers). A gzip file (by its magic bytes, not its name) is decompressed by
zlib (`-lz`, package zlib1g-dev) while read: measured on the hdll library (3.1 MB gz, 16.8 MB of
text) zlib's gzread took 70-78 ms and Tcl's `zlib push gunzip` 63-77 ms, a tie; C++ keeps one
code path and lets the header-only mode stop decompressing early.
- Selected cells (`-cells`): the library's other cell groups are skipped by brace matching
  (strings and comments respected, a table lookup for the next special character). The nine
  pair-check cells: hd 25-35 ms (12.8 MB .lib), hdll 70-100 ms (mostly gunzip); every cell:
  150-300 ms.
- Header only (`-header 1`): the file is read in 1 MB blocks until a line starts with `cell (`,
  parsed up to the library's first cell group; if the guess was wrong (the text was inside a
  comment or string) the whole file is read and parsed again. 0-4 ms.
- Errors `FILE:LINE: message` (id INPUT): comment or string never closed (at its opening line),
  end of file inside a group (naming the group and its opening line; also inside a skipped
  cell), two values or junk where `;` belongs, an attribute without a value, a name followed by
  neither `:` nor `(`, an empty value around a comma, text after the library group, no
  `library` group. A gzip stream that is corrupt: `FILE: gzip data is corrupt: ...`.

`read_liberty PATH ?-cells NAMES? ?-header 0|1?` returns the library group as a dict `type args
line attributes groups`: `attributes` a list of `{NAME simple|complex {VALUES} LINE}` in file
order, `groups` a list of such group dicts (cells not asked for are left out).

## Net arguments
A net is either a handle from `read_spice`/`read_spef` (`wovelnet<N>`) or, for the kernel
tests, the four lists `nnodes Rlist Clist ports`: nodes `0..nnodes-1`, ground `-1`, `Rlist` and
`Clist` lists of `{i j value}` triples (nested or flat), ohms and farads (may be negative in
reduced models; a resistor may not be 0), `ports` node indices.

## Readers: inductors, couplings, VCCS
Every error is `FILE:LINE: message` (id INPUT unless said) and the net is not made.
- SPICE `Lname n1 n2 value [m=1 tc1=0 tc2=0]`: any value style of R and C (`1.5n`, `2nH`,
  `300pH`, `1e-9`, `l=4n`); L <= 0 is an error even with `-allow_negative`. An inductor from a
  node to itself is an error (as for R and C).
- SPICE `Kname Lx Ly k`: exactly that; the names fold case and are looked up when the subckt's
  `.ends` is read, so K may come before its inductors. At the K's line: a name that is not an L
  of the subckt, one inductor named twice, a pair coupled by an earlier K (named with its line),
  k not a number, |k| >= 1 (k = 0 is read).
- SPICE `Gname n+ n- nc+ nc- value` (siemens, any sign, finite): POLY, `VALUE=`, `{...}` or
  any other word is an error at the line holding it; n+ = n- is an error. A node used only by a
  VCCS is not floating.
- SPEF: `*L_UNIT <number> HENRY|MH|UH|NH|PH` (another unit: id UNIT). `*INDUC` comes after
  `*CAP` and `*RES` (`*CAP` or `*RES` after it is an error) and needs `*L_UNIT`; its lines are
  `id node node value` with *RES's node rules (a node not in *CONN is warned about,
  `INDUC_PIN_NOT_IN_CONN`), a triplet reads as its worst, the value must be > 0. SPEF has no
  mutual inductance. `inductorName` is `*INDUC <id>`.
- Once a net is complete (`checkInductors`): inductors in file order under a union-find with
  ground as a node; the first one whose ends are already joined closes a loop of inductors only
  (G singular at DC): the error at its line names the loop, walked in its direction from the
  earliest inductor (`inductors L1, L3, L2 form a loop ...`, at most ten names). Then per group
  of inductors linked by K, the inductance matrix (H_ii = L_i, H_ij = k sqrt(L_i L_j)) must be
  positive definite: LDLᵀ of its unit-diagonal congruence, every pivot > 1e-12; else an error at
  the group's last K naming its inductors in file order (k = 0.9, 0.9, -0.9 on three fails).
- Floating check (`checkConnected`, id FLOATING): an RC net as before (every node reaches the
  driver or ground through resistors). With inductors or VCCS (`Network::hasRlc`): `dcComponents`
  (resistors and inductors, ground a node) and a component is floating only if it holds no pin,
  no ground and no VCCS terminal (the quiet line of a coupled bus reaches no driver).
- The RC-only kernels (`reducePrima`, `portMoments`) refuse a net with inductors or
  VCCS (id RLC) and the tree walk does (id TREE, at the first inductor); the glue sends such
  nets to rlc.cpp, so that no RLC net is reduced as if its inductors were absent.

## Commands
| command | returns |
|---|---|
| `read_spice PATH ?-net NAME? ?-driver PIN? ?-allow_negative 0\|1?` | a net handle; errors `FILE:LINE: ...` (ids INPUT, FLOATING, DRIVER, UNIT). |
| `read_spef PATH ?-net NAME? ?-driver PIN?` | a net handle, as above. |
| `spef_nets PATH` | the names of every *D_NET, in file order. |
| `read_liberty PATH ?-cells NAMES? ?-header 0\|1?` | the library group (see "Liberty reader"); without `-cells` every cell. |
| `net_info NET` | dict `name file format line pins driver pin_directions pin_kinds pin_lines nnodes nres ncap nind nmut nvccs total_r total_c total_l warnings` (each warning `{line kind message}`; `total_l` in henries). |
| `net_elements NET` | `{R\|C\|L nodeA nodeB value line}` per element (ohms, farads, henries; R, then C, then L, each in file order), then `{K idxA idxB k line}` (idx: 0-based among the L entries), then `{G outP outN ctlP ctlN siemens line}`; ground `0` (small nets). |
| `net_delete NET` | frees the handle. |
| `tree_moments NET K rdrive` | per pin `{m0 … mK}` by the tree walk; error TREE (with FILE:LINE) on a loop or a floating capacitor. |
| `moments NET rdrive K ?-hold PORTS?` / `moments nnodes Rlist Clist ports driver rdrive K` | per port `{m0 … mK}` (s^k) of the step transfer from the driver (the net's, or node `driver`) through `rdrive` ohms (0 = ideal source), the ports listed in `-hold` (indices) held at 0 V. Elmore = −m1. A net with L/K/G, or with `-hold`, goes through the MNA of rlc.cpp. |
| `reduce NET ?-q N? ?-tol T? ?-max_q N? ?-rdrive OHMS? ?-method sct\|prima?` / `reduce nnodes Rlist Clist ports q ?-driver PORT? ?options?` | dict `G C` (reduced r×r, first m nodes the ports in order), `size ports q blocks deflated orth_error laplacian basis max_row_sum automatic steps last_change delay slew moments`. `-q 0` (the handle form's default) chooses q automatically (`steps`: per q `{q size delay_change slew_change}`, the change to q+1); `delay`/`slew` per port of the returned model; `moments` of the input net (K = 2q−1). `laplacian` 1: the pins' rows of G sum to zero (no resistor to ground at a pin). `orth_error` = max \|UᵀGU − I\|. Also `method`, `claimed` (moments the method claims: 2q, or q for PRIMA on RLC), `held`, `inductors` (`{node henries}`: an L from that reduced node to ground) and `vccs` (`{i j siemens}`: current g·v_j leaving node i). `-method sct\|prima` (a net with L: default sct) applies to RLC nets, which also return `peak`, `null_fixes`, `ghat chat node_states` (and no `orth_error` or `max_row_sum`, which describe the RC basis) (the reduced descriptor before realization: ports first, node states then current states). |
| `step_metrics G C ports driver rdrive` | dict `delay slew` per port of a dense model (50 % delay, 20-80 % slew of the step response). |
| `mna_check NET` / `mna_check nnodes Rlist Clist ports` | dict `g_sym_min_eig g_sym_max_eig c_min_eig c_max_eig g_asym c_asym`. Dense, ≤ 3000 nodes. |
| `passivity NET ?-points_per_decade N?` (or the list form) | dict `re_y_ratio re_y_omega re_y_lambda_min re_y_lambda_max re_y_omega_max crossings crossing_omegas band_ratio g_sym_min_eig c_min_eig candidates grid_points`. Dense, ≤ 2000 nodes (meant for reduced models). |
| `descriptor_passivity G C B L D ?-points_per_decade N?` | same dict for H(s) = Lᵀ(G+sC)⁻¹B + D. |
| `port_admittance NET omega` | `{Re Im}` of the voltage-driven port admittance Y(jω) (MNA of any net; dense, ≤ 2000 states). |
| `quiet_ports NET` | port indices held at 0 V while the net's driver switches (coupled buses). |
| `parse_number spice\|spef TEXT` | the readers' number rules (error NUMBER). |
| `selftest eigen_size\|std_exception` | test hook only: always raises (EIGEN / INTERNAL). |

`reduce` has no fault switch: the planted faults of the reduction (one Arnoldi block while q
stays as claimed, two ports swapped in B, SCT without its augmentation) are patches of
reduce.cpp and rlc.cpp in tests/patches/, applied to a scratch copy by tests/faults.test and
tests/rlc.test (see README.md, "Layout").

## Error codes
`INPUT`, `FLOATING`, `DRIVER`, `UNIT`, `TREE` (readers, tree walk: message `FILE:LINE: ...`),
`RLC` (an RC kernel given a net with inductors or VCCS),
`BADARG`, `ZERO_R`, `NOPORTS`, `ORDER` (q < 0, K out of 0..200, automatic order not settled by
-max_q), `SINGULAR` (no resistor path to the driver or ground, failed factorisation),
`SIZE`, `TOOBIG` (dense command above its node limit), `NUMBER`, `EIGEN`, `NOMEM`, `INTERNAL`,
`UNSTABLE` (a reduced model with a pole in the right half plane), `REALIZE` (an SCT model whose
reduced incidence cannot be put in grounded-inductor form), `PASSIVITY` (reduced Ĥ not PD).
