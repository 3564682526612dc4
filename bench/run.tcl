# Performance bench of Wovel against OpenSTA arnoldi on large generated RC nets (`make bench`).
# usage: TCLLIBPATH="<repo>/tcl <repo>/ext" tclsh bench/run.tcl ?--help? ?-workdir DIR?
#            ?-sizes '1e4 1e5 1e6'? ?-nets 'chain tree mesh'? ?-report FILE? ?-jobs N? ?-gcd 0|1?
# Everything lives in tcl/wovel/perfbench.tcl (::wovel::perfbench::main).
package require wovel
exit [::wovel::perfbench::main $argv]
