# Planted faults: each breaks one step on purpose and asserts that the named gate fails on its
# value, on the sink and arc the fault touches (never through a simulator error):
#   spef_cap_x1000            tree read with *C_UNIT PF instead of FF: caught by the original's
#                             Elmore against ngspice AC on the separately written SPICE copy
#   sink_ports_swapped_in_B   tree, ports s1 and s2 swapped in B: caught per sink by moments and
#                             by the transistor-level delay of exactly those two sinks
#   order_cut_to_one_block    line, Arnoldi stopped after one block while the claim stays q = 4:
#                             caught by m2, m3 and by the far-sink fall slew in ngspice
#   order_cut_to_one_moment_on_long_mesh
#                             mesh_long, one block while the claim stays q = 4 (m0..m7): caught
#                             by m2, m3 at the far sink and by its slew in ngspice behind an
#                             ideal 0.05 ns ramp. Behind inv_2 it is not caught, by design: the
#                             cut deck is the sign-off's own order-2 deck (q = 1), which passes
#                             gate 3 there (the driver's 3.5-19 kohm dominate); a test checks
#                             that identity, so the two facts cannot drift apart.
# If a fault stopped being caught, or were caught on the wrong sink or by an error, a test fails.
package require tcltest
namespace import ::tcltest::*
package require wovel

set cases [file join [file dirname [file normalize [info script]]] cases]
set kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]
    && [file isdirectory [file join $::env(PDK_ROOT) sky130_fd_sc_hdll]]}]
testConstraint kit $kit
if {!$kit} { puts "nokit: PDK_ROOT does not hold sky130A and sky130_fd_sc_hdll" }
set work [makeDirectory faults_run]
set workers [::wovel::pool::default_workers]

proc kinds {res} {
    lsort [lmap v [dict get $res violations] {list [dict get $v sink] [dict get $v kind]}]
}

# --- spef_cap_x1000 ---------------------------------------------------------------------------
set f [open [file join $cases tree.spef]]; set text [read $f]; close $f
set bad_spef [file join $work tree_cx1000.spef]
set f [open $bad_spef w]; puts -nonewline $f [string map {"*C_UNIT 1 FF" "*C_UNIT 1 PF"} $text]; close $f
set tree_sp [::wovel::read_net [file join $cases tree.sp]]
set acref [::wovel::ngspice_ac_elmore [file join $cases tree.sp] tree [dict get $tree_sp pins] drv_Y 0.0 \
    [file join $work ac] [::wovel::rc_bound $tree_sp]]

test fault-spef-cap-1 {C x1000 is caught at every sink by the independent ngspice AC Elmore} -body {
    set rep [::wovel::reduce_file $bad_spef -order 8 -out [file join $work cx.sp]]
    set ac [dict create]
    foreach p {s1:A s2:A s3:A} { dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]] }
    set g [::wovel::gate::elmore_reference $rep $ac ngspice_ac]
    list [kinds $g] [lsort -unique [lmap v [dict get $g violations] {format %.1f [expr {[dict get $v value] / [dict get $v ref]}]}]]
} -result {{{s1:A elmore} {s2:A elmore} {s3:A elmore}} 1000.0}

test fault-spef-cap-2 {the same fault is invisible to original-vs-reduced moments (why the reference must be independent)} -body {
    set rep [::wovel::reduce_file $bad_spef -order 8 -out [file join $work cx.sp]]
    kinds [::wovel::gate::moments $rep]
} -result {}

test fault-spef-cap-3 {the unfaulted SPEF passes the same check} -body {
    set rep [::wovel::reduce_file [file join $cases tree.spef] -order 8 -out [file join $work ok.sp]]
    set ac [dict create]
    foreach p {s1:A s2:A s3:A} { dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]] }
    kinds [::wovel::gate::elmore_reference $rep $ac ngspice_ac]
} -result {}

# --- sink_ports_swapped_in_B ------------------------------------------------------------------
set swap_rep [dict get [::wovel::reduce_and_write $tree_sp -order 8 -out [file join $work tree_swapped.sp] \
    -fault_swap_ports {1 2}] report]

test fault-swap-1 {swapped ports: moments fail at s1 and s2, every claimed order, and not at s3} -body {
    kinds [::wovel::gate::moments $swap_rep]
} -result {{s1_A m1} {s1_A m2} {s1_A m3} {s2_A m1} {s2_A m2} {s2_A m3}}

test fault-swap-2 {swapped ports: the Elmore delays are exchanged, not scaled} -body {
    set e [dict create]
    foreach sk [dict get $swap_rep sinks] {
        dict set e [dict get $sk pin] [list [dict get $sk elmore original] [dict get $sk elmore reduced]]
    }
    lassign [dict get $e s1_A] o1 r1
    lassign [dict get $e s2_A] o2 r2
    list [expr {abs($r1 / $o2 - 1) < 1e-9}] [expr {abs($r2 / $o1 - 1) < 1e-9}] [format %.2f [expr {$r1 / $o1}]]
} -result {1 1 1.95}

test fault-swap-3 {swapped ports: passivity cannot see it (Re(Y) is unchanged)} -body {
    dict get [::wovel::gate::passivity tree [dict get $swap_rep passivity]] violations
} -result {}

test fault-swap-4 {swapped ports: transistor-level delay fails at s1 and s2 only, hd and hdll} -constraints kit -body {
    set jobs {}
    foreach fam {hd hdll} {
        foreach {m file} [list full [file join $cases tree.sp] swapped [file join $work tree_swapped.sp]] {
            lappend jobs [dict create family $fam net_file $file subckt tree pins [dict get $tree_sp pins] \
                transition 0.2 settle 10 tag ${m}_$fam]
        }
    }
    set res [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_swap]]
    set out {}
    foreach {full sw} $res {
        set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $sw sinks]]
        lappend out [lsort -unique [lmap v [dict get $g violations] {dict get $v sink}]] \
            [expr {[lsearch -glob [lmap v [dict get $g violations] {dict get $v kind}] delay] >= 0}]
    }
    set out
} -result {{s1_A s2_A} 1 {s1_A s2_A} 1}

# --- order_cut_to_one_block -------------------------------------------------------------------
set line_sp [::wovel::read_net [file join $cases line.sp]]
set cut [::wovel::reduce_and_write $line_sp -order 8 -out [file join $work line_cut.sp] -fault_max_blocks 1]
set cut_red [dict get $cut red]
set cut_rep [dict get $cut report]

test fault-cut-1 {one block while q = 4 is claimed: the claim stays and m1 stays exact} -body {
    set sk [lindex [dict get $cut_rep sinks] 0]
    list [dict get $cut_red q] [dict get $cut_red blocks] [dict get $cut_rep claimed_moments] \
        [expr {[lindex [dict get $sk moments rel_err] 0] < 1e-9}]
} -result {4 1 8 1}

test fault-cut-2 {one block: m2 and m3 fail the moments gate, by more than 15 % and 25 %} -body {
    set g [::wovel::gate::moments $cut_rep]
    set e [dict create]
    foreach v [dict get $g violations] { dict set e [dict get $v kind] [expr {abs([dict get $v rel_err])}] }
    list [lrange [kinds $g] 0 1] [expr {[dict get $e m2] > 0.15}] [expr {[dict get $e m3] > 0.25}]
} -result {{{s1_A m2} {s1_A m3}} 1 1}

test fault-cut-3 {one block: the far-sink fall slew fails in ngspice, both families, every transition} -constraints kit -body {
    set jobs {}
    foreach fam {hd hdll} {
        foreach t [dict get $::wovel::config::sdc input_transitions] {
            foreach {m file} [list full [file join $cases line.sp] cut [file join $work line_cut.sp]] {
                lappend jobs [dict create family $fam net_file $file subckt line pins {drv_Y s1_A} \
                    transition $t settle 16 tag ${m}_${fam}_$t]
            }
        }
    }
    set res [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_cut]]
    set out {}
    foreach {full cut} $res {
        set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $cut sinks]]
        lappend out [expr {{s1_A fall slew under} in [lmap v [dict get $g violations] {
            list [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side]}]}]
    }
    set out
} -result {1 1 1 1 1 1}

# --- order_cut_to_one_moment_on_long_mesh -----------------------------------------------------
set ml_sp [::wovel::read_net [file join $cases mesh_long.sp]]
set ml_cut [::wovel::reduce_and_write $ml_sp -order 8 -out [file join $work mesh_long_cut.sp] -fault_max_blocks 1]
set ml_rep [dict get $ml_cut report]

test fault-mesh-cut-1 {long mesh, one block while q = 4 is claimed: m2 and m3 fail at the far sink, m1 stays exact} -body {
    set g [::wovel::gate::moments $ml_rep]
    set e [dict create]
    foreach v [dict get $g violations] { dict set e [dict get $v kind] [expr {abs([dict get $v rel_err])}] }
    list [dict get $ml_rep q] [dict get $ml_rep claimed_moments] [lrange [kinds $g] 0 1] \
        [expr {[lindex [dict get [lindex [dict get $ml_rep sinks] 0] moments rel_err] 0] < 1e-9}] \
        [expr {[dict get $e m2] > 0.15}] [expr {[dict get $e m3] > 0.25}]
} -result {4 8 {{s1_A m2} {s1_A m3}} 1 1 1}

test fault-mesh-cut-2 {long mesh, the cut deck is the sign-off's order-2 deck (why inv_2 cannot see the cut)} -body {
    set ok [::wovel::reduce_and_write $ml_sp -order [dict get $::wovel::signoff::cases mesh_long order] \
        -out [file join $work mesh_long_2.sp]]
    # Line 3 of each deck states its order and claim; everything after it is the model.
    set body {}
    foreach p [list [file join $work mesh_long_cut.sp] [file join $work mesh_long_2.sp]] {
        set f [open $p]; lappend body [lrange [split [read $f] \n] 3 end]; close $f
    }
    list [dict get $::wovel::signoff::cases mesh_long order] [expr {[lindex $body 0] eq [lindex $body 1]}]
} -result {2 1}

test fault-mesh-cut-3 {long mesh, one block: the far-sink slew fails in ngspice behind an ideal 0.05 ns ramp, both edges} -constraints kit -body {
    set jobs {}
    foreach {m file} [list full [file join $cases mesh_long.sp] cut [file join $work mesh_long_cut.sp]] {
        # settle 3 ns: the net alone (Elmore 0.31 ns) is within 1 % of the rail by then.
        lappend jobs [dict create family hd net_file $file subckt mesh_long pins {drv_Y s1_A} driver ideal \
            transition 0.05 settle 3 tag ${m}_hd_0.05]
    }
    lassign [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_mesh_cut]] full cut
    set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $cut sinks]]
    lsort [lmap v [dict get $g violations] {list [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side] \
        [expr {[dict get $v rel_err] < -0.15}]}]
} -result {{s1_A fall slew under 1} {s1_A rise slew under 1}}

cleanupTests
