# Wovel performance bench

`make bench` (tcl/wovel/perfbench.tcl), 2026-12-16 20:15:40 UTC, 8 cores. Wall time and peak RSS (MiB)
of each whole process by GNU time, one process at a time. sta: OpenSTA
`-calculator arnoldi`, hd inv_2 driver and receivers, reading Liberty, Verilog and the
same SPEF and computing the wire delays (on the mesh arnoldi drops the loop resistors:
timed only). ratio = sta s / wovel s. sta runs with `ulimit -s 1048576` (KB): with
the default 8 MB stack its report_parasitic_annotation segfaulted on the mesh and chain_1e6.
sta Warning lines: none on any net.

| net | nodes | sinks | wovel s | wovel MB | sta s | sta MB | ratio sta/wovel | q | reduced nodes (ports) |
|---|---|---|---|---|---|---|---|---|---|
| chain_1e4 | 10000 | 1 | 0.06 | 12 | 0.63 | 55 | 10.50 | 2 | 4 (2) |
| chain_1e5 | 100000 | 1 | 0.19 | 42 | 1.52 | 104 | 8.00 | 2 | 4 (2) |
| chain_1e6 | 1000000 | 1 | 1.64 | 343 | 11.84 | 584 | 7.22 | 2 | 4 (2) |
| tree10_1e5 | 100000 | 10 | 0.90 | 95 | 1.46 | 97 | 1.62 | 2 | 22 (11) |
| mesh4_316x316 | 99856 | 4 | 1.34 | 111 | 2.04 | 114 | 1.52 | 2 | 10 (5) |


Checks (Elmore, relative):

    check chain_1e4 Elmore original vs O(n) walk, 4.25293 ns (rcv:A)               rel err 0.00e+00 <= 1e-06  PASS
    check chain_1e4 Elmore reduced vs O(n) walk, 4.25293 ns (rcv:A)                rel err 0.00e+00 <= 1e-06  PASS
    check chain_1e5 Elmore original vs O(n) walk, 425.256 ns (rcv:A)               rel err 3.53e-13 <= 1e-06  PASS
    check chain_1e5 Elmore reduced vs O(n) walk, 425.256 ns (rcv:A)                rel err 3.53e-13 <= 1e-06  PASS
    check chain_1e6 Elmore original vs O(n) walk, 42525 ns (rcv:A)                 rel err 2.10e-12 <= 1e-06  PASS
    check chain_1e6 Elmore reduced vs O(n) walk, 42525 ns (rcv:A)                  rel err 2.48e-13 <= 1e-06  PASS
    check tree10_1e5 Elmore reduced vs original (worst of 10 sinks: r1:A)          rel err 0.00e+00 <= 1e-06  PASS
    check mesh4_316x316 Elmore reduced vs original (worst of 4 sinks: r1:A)        rel err 0.00e+00 <= 1e-06  PASS

Routed gcd (tests/fixtures/gcd/gcd.spef, OpenROAD-flow-scripts sky130hd), every net through
the reduction with the automatic order, in one process:

    504 nets in 2.5 s: 3 reduced, 501 kept; nodes 1920 -> 1917, elements 10008 -> 9955; 0 input warning(s)
    18 nets drive a top-level output port: each is driven from its cell pin (*I ... O): PASS
    no written net has more nodes or elements than its input: PASS

Goals:

    wall(sta arnoldi) / wall(wovel) at chain_1e6       measured 7.22       limit >= 5.0  MET
    wovel peak memory at chain_1e6 (MB)                measured 343        limit <= 1024.0  MET
    wovel wall growth chain_1e4 -> chain_1e6           measured 27.3       limit <= 120.0  MET
