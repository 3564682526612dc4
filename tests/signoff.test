# The spine end to end: every sign-off gate on the project's test nets (tree and line, each read
# as SPICE and as SPEF), both driver families, every SDC input transition. It fails if any gate
# has a value past its limit, if a gate checked nothing, or if a run failed (a failed ngspice or
# sta run raises an error and the test fails on it; no default value stands in).
package require tcltest
namespace import ::tcltest::*
package require wovel

set kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]
    && [file isdirectory [file join $::env(PDK_ROOT) sky130_fd_sc_hdll]]}]
testConstraint kit $kit
if {!$kit} { puts "nokit: PDK_ROOT does not hold sky130A and sky130_fd_sc_hdll" }
set root [file dirname [file dirname [file normalize [info script]]]]
set report [file join $root build spine-report.md]

if {$kit} {
    set res [::wovel::signoff::run -rundir [makeDirectory signoff_run] -report $report]
}

test signoff-1 {no gate has a value past its limit} -constraints kit -body {
    set out {}
    foreach g [dict get $res gates] {
        foreach v [dict get [lindex $g 2] violations] { lappend out [::wovel::gate::describe $v] }
    }
    join $out \n
} -result {}

test signoff-2 {every gate ran on every case and family, and checked values} -constraints kit -body {
    set seen {}
    foreach g [dict get $res gates] {
        lassign $g gate scope r
        if {[dict get $r checked] > 0} { lappend seen "$gate $scope" }
    }
    set want {}
    foreach c {tree line} {
        foreach f {spice spef} {
            foreach gate {moments elmore_vs_tree_walk elmore_vs_ngspice_ac reduced_elmore_vs_ngspice_ac passivity} { lappend want "$gate $c ($f)" }
        }
        foreach fam {hd hdll} { lappend want "reduced_vs_full $c $fam" "sta_wire_vs_spice $c $fam" }
    }
    lmap w $want { if {$w in $seen} continue; set w }
} -result {}

test signoff-3 {the delay gate saw every sink, edge, kind, transition and both reduced variants} -constraints kit -body {
    set n 0
    foreach g [dict get $res gates] { if {[lindex $g 0] eq "reduced_vs_full"} { incr n [dict get [lindex $g 2] checked] } }
    # tree: 3 sinks, line: 1 sink; x 2 edges x 2 kinds x 3 transitions x 2 variants x 2 families
    list $n [expr {(3 + 1) * 2 * 2 * 3 * 2 * 2}]
} -result {192 192}

test signoff-4 {the reduced decks are much smaller than the nets they replace} -constraints kit -body {
    set out {}
    dict for {name r} [dict get $res info] {
        lappend out $name [expr {[dict get $r report spice reduced_size] * 10 < [dict get $r spicenet nnodes]}]
    }
    set out
} -result {tree 1 line 1}

cleanupTests
