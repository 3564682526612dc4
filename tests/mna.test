# PRIMA form on every RC tree test net: C and G symmetric, G + G^T and C nonnegative definite, for each
# net of tests/cases read as SPICE and as SPEF, and the assembly agrees with the O(n) tree walk
# (which shares no code with it) on Elmore and m2 at every sink, for rdrive 0 and 100 ohm.
# A wrong stamp sign, a lost element or a swapped node index fails here.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require wovelkern
set cases [file join [file dirname [file normalize [info script]]] cases]

# The RC trees by name, not a glob over tests/cases: the tree walk refuses loops (mesh,
# mesh_long) and the readers take no L or K yet (coupled2, coupled3, rlc_tree); the nets of
# issue 6 (ladder included) are checked in gen_nets.test.
set files {}
foreach n {asym_tree line tree} { lappend files [file join $cases $n.sp] [file join $cases $n.spef] }
foreach file [lsort $files] {
    set name [file tail $file]
    test mna-form-$name "PRIMA form of $name" -body {
        set net [::wovel::read_net $file]
        set c [::wovelkern::mna_check [dict get $net handle]]
        list [dict get $c g_asym] [dict get $c c_asym] \
            [expr {[dict get $c g_sym_min_eig] >= -1e-12 * [dict get $c g_sym_max_eig]}] \
            [expr {[dict get $c c_min_eig] >= -1e-12 * [dict get $c c_max_eig]}]
    } -result {0.0 0.0 1 1}

    foreach rd {0 100} {
        test mna-treewalk-$name-$rd "MNA moments of $name agree with the tree walk, rdrive $rd" -body {
            set net [::wovel::read_net $file]
            set a [::wovel::net_moments $net 2 $rd]
            set b [::wovel::tree_moments $net 2 $rd]
            set worst 0.0
            foreach p [::wovel::sinks $net] {
                foreach k {1 2} {
                    set x [lindex [dict get $a $p] $k]
                    set y [lindex [dict get $b $p] $k]
                    set worst [expr {max($worst, abs($x - $y) / abs($y))}]
                }
            }
            expr {$worst < 1e-9}
        } -result 1
    }
}

test mna-hand-values {the hand tree's known moments (worked by hand)} -body {
    set m [::wovel::net_moments [::wovel::read_net [file join $cases asym_tree.sp]] 2 0]
    list [format %.6g [expr {-[lindex [dict get $m a] 1] * 1e12}]] [format %.6g [expr {-[lindex [dict get $m b] 1] * 1e12}]] \
         [format %.6g [expr {[lindex [dict get $m a] 2] * 1e24}]] [format %.6g [expr {[lindex [dict get $m b] 2] * 1e24}]]
} -result {11.5 4 120.5 30.5}

cleanupTests
