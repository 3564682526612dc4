# wovelkern — C++/Eigen readers and kernels for Wovel

`package require wovelkern` (0.1). Build: `make -C ext` (plain make, `-O2`, stubs-linked
against `tclstub8.6`, never `-march=native`); `make -C ext clean`. Tests:
`TCLLIBPATH="$PWD/tcl $PWD/ext" tclsh tests/kernel.test`.

Layers (namespace `wovel`, no tcl.h outside `glue.cpp`):
- `net.hpp`: the net model (`Net`: a `Network` of element arrays, node names and first lines,
  pin kinds and directions, the driver, warnings) and the readers' interface.
- `spice_reader.cpp`, `spef_reader.cpp`: one reader per format, one pass over the file held in
  memory; `reader_util.cpp`: FILE:LINE errors, number rules, the node registry (open
  addressing over the names; SPEF internal nodes `net:N` are indexed by N), the floating check.
- `treewalk.cpp`: moments of a resistor tree by the O(n) path walk (no matrix, no solver).
- `reduce.cpp`: the driven system (one sparse factorisation: LDLᵀ with a leaves-first order for
  forests, AMD otherwise, LU when resistors are negative; one refinement step on a residual
  summed along the elements), moments, PRIMA block Arnoldi projected in PACT form, the step
  metrics of a dense model, the automatic order.
- `kernels.cpp`: MNA assembly, the dense MNA check, passivity (Re(Y) sweep, even pencil).
- `glue.cpp`: Tcl_Obj <-> C++, net handles, command registration; every exception becomes a
  Tcl error with `-errorcode {WOVELKERN <ID>}` (an Eigen assertion included: `wovel_eigen.hpp`).

## Net arguments
A net is either a handle from `read_spice`/`read_spef` (`wovelnet<N>`) or, for the kernel
tests, the four lists `nnodes Rlist Clist ports`: nodes `0..nnodes-1`, ground `-1`, `Rlist` and
`Clist` lists of `{i j value}` triples (nested or flat), ohms and farads (may be negative in
reduced models; a resistor may not be 0), `ports` node indices.

## Commands
| command | returns |
|---|---|
| `read_spice PATH ?-net NAME? ?-driver PIN? ?-allow_negative 0\|1?` | a net handle; errors `FILE:LINE: ...` (ids INPUT, FLOATING, DRIVER, UNIT). |
| `read_spef PATH ?-net NAME? ?-driver PIN?` | a net handle, as above. |
| `spef_nets PATH` | the names of every *D_NET, in file order. |
| `net_info NET` | dict `name file format line pins driver pin_directions pin_kinds pin_lines nnodes nres ncap total_r total_c warnings` (each warning `{line kind message}`). |
| `net_elements NET` | `{R\|C nodeA nodeB value line}` per element, ground `0` (small nets). |
| `net_delete NET` | frees the handle. |
| `tree_moments NET K rdrive` | per pin `{m0 … mK}` by the tree walk; error TREE (with FILE:LINE) on a loop or a floating capacitor. |
| `moments NET rdrive K` / `moments nnodes Rlist Clist ports driver rdrive K` | per port `{m0 … mK}` (s^k) of the step transfer from the driver (the net's, or node `driver`) through `rdrive` ohms (0 = ideal source). Elmore = −m1. |
| `reduce NET ?-q N? ?-tol T? ?-max_q N? ?-rdrive OHMS? ?-max_blocks N? ?-swap_ports {a b}?` / `reduce nnodes Rlist Clist ports q ?-driver PORT? ?options?` | dict `G C` (reduced r×r, first m nodes the ports in order), `size ports q blocks deflated orth_error laplacian basis max_row_sum automatic steps last_change delay slew moments`. `-q 0` (the handle form's default) chooses q automatically (`steps`: per q `{q size delay_change slew_change}`, the change to q+1); `delay`/`slew` per port of the returned model; `moments` of the input net (K = 2q−1). `laplacian` 1: the pins' rows of G sum to zero (no resistor to ground at a pin). `orth_error` = max \|UᵀGU − I\|. |
| `step_metrics G C ports driver rdrive` | dict `delay slew` per port of a dense model (50 % delay, 20-80 % slew of the step response). |
| `mna_check NET` / `mna_check nnodes Rlist Clist ports` | dict `g_sym_min_eig g_sym_max_eig c_min_eig c_max_eig g_asym c_asym`. Dense, ≤ 3000 nodes. |
| `passivity NET ?-points_per_decade N?` (or the list form) | dict `re_y_ratio re_y_omega re_y_lambda_min re_y_lambda_max re_y_omega_max crossings crossing_omegas band_ratio g_sym_min_eig c_min_eig candidates grid_points`. Dense, ≤ 2000 nodes (meant for reduced models). |
| `descriptor_passivity G C B L D ?-points_per_decade N?` | same dict for H(s) = Lᵀ(G+sC)⁻¹B + D. |
| `parse_number spice\|spef TEXT` | the readers' number rules (error NUMBER). |
| `selftest eigen_size\|std_exception` | test hook only: always raises (EIGEN / INTERNAL). |

Planted-fault hooks, used only by negative tests: `-max_blocks N` stops Arnoldi after N block
iterations while `q` stays as claimed; `-swap_ports {a b}` swaps columns a and b of B, so
reduced pin a is physically the node of port b (the input's moments stay at its own ports).

## Error codes
`INPUT`, `FLOATING`, `DRIVER`, `UNIT`, `TREE` (readers, tree walk: message `FILE:LINE: ...`),
`BADARG`, `ZERO_R`, `NOPORTS`, `ORDER` (q < 0, K out of 0..200, automatic order not settled by
-max_q), `SINGULAR` (no resistor path to the driver or ground, failed factorisation),
`SIZE`, `TOOBIG` (dense command above its node limit), `NUMBER`, `EIGEN`, `NOMEM`, `INTERNAL`.
