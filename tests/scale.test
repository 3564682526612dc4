# Guards the reduction on large nets (the bench's generators, tcl/wovel/perfbench.tcl): a 1e5-node
# chain and a 10-sink tree of 1e5 nodes reduce with the automatic order, ideal step and behind
# 100 ohm, and their Elmore delay at every sink, original and reduced, equals the O(n) tree
# walk (ext/treewalk.cpp, no matrix) within 1e-9; a 316x316 mesh's reduced Elmore equals its
# sparse MNA solve within 1e-9; every written deck passes the passivity gate. It fails if the
# projection loses precision on an ill-conditioned net (a 2-norm basis put the 1e6 chain 1.4e-6
# off, growing as n^2), or if the passivity pencil of such a model stalls (the tree's 22-node
# model behind 100 ohm stalled the QZ iteration before its pencil was balanced and, failing
# that, turned by an orthogonal equivalence).
package require tcltest
namespace import ::tcltest::*
package require wovel
package require wovelkern

set work [makeDirectory scale_run]
set chain [file join $work chain_1e5.spef]
set tree [file join $work tree10.spef]
set mesh [file join $work mesh.spef]
::wovel::perfbench::write_chain $chain 100000
::wovel::perfbench::write_tree $tree
::wovel::perfbench::write_mesh $mesh

proc worst_vs {rep ref} {
    set worst 0.0
    foreach sk [dict get $rep sinks] {
        set r [dict get $ref [dict get $sk pin]]
        foreach which {original reduced} {
            set worst [expr {max($worst, abs([dict get $sk elmore $which] - $r) / abs($r))}]
        }
    }
    return $worst
}

foreach {label path} [list chain $chain tree $tree] {
    foreach rd {0 100} {
        test scale-$label-$rd "$label of 1e5 nodes, rdrive $rd: Elmore against the tree walk, passive deck" -body {
            set net [::wovel::read_net $path]
            set tw [dict create]
            dict for {p m} [::wovel::tree_moments $net 1 $rd] { dict set tw $p [expr {-[lindex $m 1]}] }
            set done [::wovel::reduce_and_write $net -rdrive $rd -out [file join $work $label$rd.sp]]
            set rep [dict get $done report]
            set pas [::wovel::gate::passivity $label [dict get $rep passivity]]
            ::wovel::free_net [dict get $done back]
            ::wovel::free_net $net
            list [dict get $rep status] [expr {[worst_vs $rep $tw] < 1e-9}] [llength [dict get $pas violations]]
        } -result {reduced 1 0}
    }
}

test scale-mesh {316 x 316 mesh (loops: no tree walk): reduced Elmore equals the sparse MNA solve} -body {
    set net [::wovel::read_net $mesh]
    set done [::wovel::reduce_and_write $net -out [file join $work mesh.sp]]
    set worst 0.0
    foreach sk [dict get $done report sinks] { set worst [expr {max($worst, [dict get $sk elmore rel_err])}] }
    set pas [::wovel::gate::passivity mesh [dict get $done report passivity]]
    list [llength [dict get $done report sinks]] [expr {$worst < 1e-9}] [llength [dict get $pas violations]]
} -result {4 1 0}

# The bench's checks and goals (::wovel::perfbench::checks, goals; `make bench` prints them and
# fails on a check): per net the sink with the largest relative Elmore error is the one judged
# and named, per goal the largest chain is the one measured. Synthetic rows, the sinks and the
# rows given in both orders. Fails if a smaller error is judged (a net with one sink past 1e-6
# would pass) or the goals are taken at a smaller chain.
proc bench_sink {pin orig f} {
    dict create pin $pin elmore [dict create original $orig reduced [expr {$orig * $f}]]
}
proc bench_rows {rev} {
    set o [expr {$rev ? "lreverse" : "string cat"}]
    set rows {}
    foreach {label kind sinks} [list \
        tree10 tree [list [bench_sink s1 1e-10 1.0000002] [bench_sink s2 2e-10 0.9999991] [bench_sink s3 3e-10 1.0000004]] \
        mesh mesh [list [bench_sink s1 1e-10 1.0000005] [bench_sink s2 2e-10 0.999998] [bench_sink s3 3e-10 1.0000001]]] {
        lappend rows [dict create label $label meta [dict create kind $kind sinks {s1 s2 s3}] \
            wovel [dict create report [dict create sinks [{*}$o $sinks]]] ratio ""]
    }
    foreach {n ratio wall mb} {10000 3.0 0.5 50 1000000 12.0 30.0 700 100000 8.0 3.0 90} {
        lappend rows [dict create label chain_$n meta [dict create kind chain nodes $n sinks s walk_elmore 1e-9] \
            wovel [dict create wall_s $wall peak_mb $mb report [dict create sinks [list [bench_sink s 1e-9 1.0000005]]]] ratio $ratio]
    }
    {*}$o $rows
}
test bench-checks-worst {the bench judges each net's worst sink and takes the goals at the largest chain, in either order} -body {
    set out {}
    foreach rev {0 1} {
        lassign [::wovel::perfbench::checks [bench_rows $rev]] lines failures
        set c [lsort [lmap l $lines {
            regexp {check (\S+) Elmore .*\((?:worst of \d+ sinks: )?(\S+)\)\s+rel err (\S+) .* (PASS|FAIL)$} $l -> net pin e v
            list $net $pin $e $v
        }]]
        lassign [::wovel::perfbench::goals [bench_rows $rev]] glines grows
        lappend out [list $c [llength $failures] [lmap l $glines {regsub -all { +} $l " "}] [llength $grows]]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] {*}[lindex $out 0]
} -result {1 {{chain_10000 s 0.00e+00 PASS} {chain_10000 s 5.00e-07 PASS} {chain_100000 s 0.00e+00 PASS} {chain_100000 s 5.00e-07 PASS} {chain_1000000 s 0.00e+00 PASS} {chain_1000000 s 5.00e-07 PASS} {mesh s2 2.00e-06 FAIL} {tree10 s2 9.00e-07 PASS}} 1 {{wall(sta arnoldi) / wall(wovel) at chain_1e6 measured 12.00 limit >= 5.0 MET} {wovel peak memory at chain_1e6 (MB) measured 700 limit <= 1024.0 MET} {wovel wall growth chain_1e4 -> chain_1e6 measured 60.0 limit <= 120.0 MET}} 0}

cleanupTests
