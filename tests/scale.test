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

cleanupTests
