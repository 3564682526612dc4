# The characterisation engine (issue 8): the deck's numbers and its failures. Guards that a point
# whose output has not settled stops the cell with an error naming the cell, the arc and the
# point (never a default value); that a rerun finds finished decks; that the edges are mapped by
# the arc's sense (an inverting arc's cell_fall comes from the input's rising edge); that the pin
# charge is the pin's (it does not grow with the output load); and that the grid spans the
# shipped transition range with loads up to where the weakest edge reaches its end. Each would
# fail on its value if the engine swapped edges, took the wrong source's charge, or cached stale
# results.
package require tcltest
namespace import ::tcltest::*
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}
set kit [testConstraint kit]
set work [makeDirectory char_run]
set workers [expr {min(2, [::wovel::pool::default_workers])}]

test char-1 {an unsettled point is an error naming cell, arc and point} -constraints kit -body {
    set arc [::wovel::bench::default_arc hd inv_2]
    set job [dict create family hd cell inv_2 arc $arc transition 0.2 loads {0.2} settle 0.05 subckt "" tag unsettled]
    set rc [catch {::wovel::char::RunJobs [list $job] [file join $work unsettled] 1} msg]
    list $rc [string match "*sky130_fd_sc_hd__inv_2 arc A->Y (negative_unate)*point (transition 0.2 ns, load 0.2 pF)*not within 1 % of a rail*" $msg]
} -result {1 1}

test char-2 {points: edges by sense, pin charge independent of load, a rerun simulates nothing} -constraints kit -body {
    set arc [::wovel::bench::default_arc hd inv_2]
    set pts {{0.05 0.002} {0.05 0.05} {0.5 0.02}}
    set dir [file join $work points]
    set r [::wovel::char::run_points hd inv_2 $arc $pts -rundir $dir -workers $workers]
    lassign $r a b c
    set out {}
    # An inverting driver: a 0.05 ns input into 2 fF falls fast, rises slower (weak pull-up).
    lappend out [expr {[dict get $a cell_fall] < [dict get $a cell_rise]}]
    # More load: later and slower, both edges.
    foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend out [expr {[dict get $b $k] > 2 * [dict get $a $k]}] }
    # The output ends at the rail opposite to the input's.
    lappend out [expr {[dict get $a out_after_rise] < 0.01 && [dict get $a out_after_fall] > 1.43}]
    # Pin charge over the edge: a few fC, within 10 % across a 25x load range.
    set q1 [dict get $a q_rise]; set q2 [dict get $b q_rise]
    lappend out [expr {$q1 > 1e-15 && $q1 < 2e-14 && abs($q2 / $q1 - 1) < 0.1}]
    # Rerun: the same numbers with a program that cannot simulate.
    ::wovel::char::forget
    set again [::wovel::char::run_points hd inv_2 $arc $pts -rundir $dir -workers $workers -ngspice /bin/false]
    lappend out [expr {$again eq $r}]
} -result {1 1 1 1 1 1 1 1}

test char-3 {the grid: transitions over the shipped range (even in log(t + 0.1 ns)), loads from 0.5 fF to where the weakest edge reaches the largest transition} -constraints kit -body {
    set d [::wovel::char::characterize_cells hd {inv_2} -grid 3 -rundir [file join $work grid] -workers $workers]
    set c [dict get $d cells inv_2]
    set g [dict get $c grid]
    set tr [dict get $c tables A rise_transition]
    set tf [dict get $c tables A fall_transition]
    # The slowest output transition at the largest load (fastest input) against the grid's end.
    set slow [expr {max([lindex $tr 0 end], [lindex $tf 0 end])}]
    list [dict get $g transitions] [lindex [dict get $g loads] 0] [expr {$slow > 0.8 * 5 && $slow < 1.25 * 5}] \
        [expr {[lindex $tr 0 end] > [lindex $tf 0 end]}]
} -result {{0.01 0.649 5} 0.0005 1 1}

test char-4 {every edge of a deck starts from its DC operating point: one ramp per source, both start levels per load} -constraints kit -body {
    # Guards the spec's history limit (a characterised edge against the same edge from a settled
    # DC start, 0.1 %), met by construction: a deck must give each input edge its own source and
    # cell, so no edge follows another (hd xor2_1 B with A = 1 moved rise_transition by 8.5 %
    # when its falling input edge followed a rising one 2 ns earlier). Fails if a source has a
    # second ramp or a load lacks one of its two start levels.
    set arc [lindex [::wovel::arcs::arcs hd xor2_1] end]
    set job [dict create family hd cell xor2_1 arc $arc transition 0.5 loads {0.001 0.01 0.02} settle 5 subckt "" tag t]
    lassign [::wovel::char::DeckText $job [file join $work deck]] text
    set pwls [regexp -all -inline -line {^V\S+ \S+ 0 PWL\(([^)]*)\)$} $text]
    set shapes {}
    foreach {-> p} $pwls {
        # 0 v0 t1 v0 t2 v1: one flat start at its DC level, one ramp to the other rail.
        lassign $p t0 v0 t1 v0b t2 v1
        lappend shapes [list [llength $p] [expr {$v0 == $v0b && $v0 != $v1}] $v0]
    }
    lsort -unique $shapes
} -result {{6 1 0} {6 1 1.44}}

test char-5 {the grid's largest load is the weakest edge's over every arc, and the largest output transition the largest point, in any order} -body {
    # Guards GridLoadMax (the last load of the grid, written as max_capacitance) and
    # LargestTransition (the characterisation report's max_output_transition_ns): two arcs whose
    # edges reach 2 ns at 0.10, 0.20 (first arc) and 0.15, 0.08 pF (second), in both orders;
    # transition tables whose largest point sits in another table and arc, in both orders. Fails
    # if a stronger edge's load or a smaller transition is taken.
    set p1 {rise {c0 0.0 t0 0.0 slope 20.0} fall {c0 0.0 t0 0.0 slope 10.0}}
    set p2 {rise {c0 0.05 t0 1.0 slope 10.0} fall {c0 0.0 t0 0.4 slope 20.0}}
    set t1 {rise_transition {{0.1 0.5} {0.2 0.9}} fall_transition {{0.3 1.2} {0.1 0.4}}}
    set t2 {rise_transition {{0.1 2.5} {0.2 0.9}} fall_transition {{0.3 1.1} {0.05 0.4}}}
    list [format %.3f [::wovel::char::GridLoadMax [list $p1 $p2] 2.0]] [format %.3f [::wovel::char::GridLoadMax [list $p2 $p1] 2.0]] \
        [::wovel::char::LargestTransition [dict create A $t1 B $t2]] [::wovel::char::LargestTransition [dict create B $t2 A $t1]]
} -result {0.080 0.080 2.5 2.5}

cleanupTests
