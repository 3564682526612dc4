# wovelkern — C++/Eigen kernels for Wovel

`package require wovelkern` (0.1). Build: `make -C ext` (plain make, `-O2`, stubs-linked
against `tclstub8.6`, never `-march=native`); `make -C ext clean`. Tests:
`TCLLIBPATH="$PWD/tcl $PWD/ext" tclsh tests/kernel.test`.

Layers: `kernels.hpp/.cpp` (namespace `wovel`, pure C++/Eigen, no tcl.h),
`glue.cpp` (only file including tcl.h; Tcl_Obj <-> Eigen, command registration),
`wovel_eigen.hpp` (defines `eigen_assert` to throw before Eigen is included).

## Network arguments (all net commands)
`nnodes Rlist Clist ports`: nodes `0..nnodes-1`, ground `-1`. `Rlist`/`Clist` are lists of
`{i j value}` triples (nested, or one flat list of numbers); values in ohms / farads, may be
negative (reduced models), a resistor may not be 0. `ports` are node indices, `ports[0]` is
the driver port. MNA in PRIMA impedance form (reduction-math.md): G, C symmetric stamps,
B = port incidence.

## Commands
| command | returns |
|---|---|
| `mna_check nnodes Rlist Clist ports` | dict `g_sym_min_eig g_sym_max_eig` (of G+Gᵀ), `c_min_eig c_max_eig`, `g_asym c_asym` (max abs of A−Aᵀ). Dense, ≤ 3000 nodes. |
| `moments nnodes Rlist Clist ports driver rdrive K` | list per port of `{m0 … mK}` (s^k) of the step transfer from a source at `driver` through `rdrive` ohms (0 = ideal source, Dirichlet). Elmore = −m1. |
| `reduce nnodes Rlist Clist ports q ?-max_blocks N? ?-swap_ports {a b}?` | dict `G C` (reduced r×r, list of rows, symmetrised; first m nodes are the ports in order), `size ports q blocks deflated orth_error laplacian max_row_sum`. PRIMA block Arnoldi at s0=0 on the port-terminated G, matches m0..m(2q−1) at every port. |
| `passivity nnodes Rlist Clist ports ?-points_per_decade N?` | dict `re_y_ratio re_y_omega re_y_lambda_min re_y_lambda_max re_y_omega_max crossings crossing_omegas band_ratio g_sym_min_eig c_min_eig candidates grid_points`. Re(Y) sweep of the voltage-driven port admittance (nodal Schur complement) and even-pencil crossings of the impedance form. Dense, ≤ 2000 nodes (meant for reduced models). |
| `descriptor_passivity G C B L D ?-points_per_decade N?` | same dict for H(s) = Lᵀ(G+sC)⁻¹B + D (dense lists of rows). |
| `selftest eigen_size\|std_exception` | test hook only: always raises (EIGEN / INTERNAL) to prove errors never abort tclsh. |

`re_y_ratio` = min_ω λ_min(Herm) / max_ω (spectral radius of Herm); for a passive model the
denominator is max λ_max. Both extremes are refined by golden-section search between grid
neighbours. `band_ratio` samples λ_min at geometric band midpoints between validated
crossings (first band at ω₁/√10, last at 10^{1/2}·ω_last).

Planted-fault hooks, used only by negative tests: `-max_blocks N` stops Arnoldi after N block
iterations while `q` stays as claimed; `-swap_ports {a b}` swaps columns a and b of B, so
reduced pin a is physically the node of port b.

## Error codes
Errors are Tcl errors with `-errorcode {WOVELKERN <ID>}`:
`BADARG` (arity, malformed list, non-number, node out of range, duplicate port, unknown
option), `ZERO_R` (resistor of value 0), `NOPORTS` (empty port list), `ORDER` (q < 1, K out
of 0..200), `SINGULAR` (failed factorisation: floating node, subnet without DC path, singular
interior block during a sweep), `SIZE` (inconsistent matrix dimensions),
`TOOBIG` (dense command above its node limit), `NOTLAPLACIAN` (all-ones vector not in the
Krylov basis of a floating net), `EIGEN` (Eigen assertion or eigensolver failure),
`NOMEM`, `INTERNAL` (any other C++ exception).
