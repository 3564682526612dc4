# Guards the direct runs (tcl/wovel/direct.tcl, decks/direct_edge.sp.tmpl), the reference of the
# checks of a written library: the crossing finder on waveforms whose crossings are known; the
# values against known answers made by a deck that is not the project's (tests/fixtures/
# c-direct-runs, 64 values within max(5 %, 2 ps)); the conventions of the library under check
# (time unit, capacitance unit, derate) applied the right way round; a window too short growing
# until the output settles; a point whose output does not switch, and a simulator that fails,
# each an error naming the cell, the arc and the point, never a value. It fails if a reference
# value is off by a factor, an edge or a sense is swapped, a unit is applied backwards, or a
# failed run gives a number.
# Kit tests need $PDK_ROOT and ngspice; without them each fails naming what is missing.
# Run: tclsh tests/all.tcl direct  (about 20 s on 2 cores)
package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
package require wovel
source [file join $::here known_answers.tcl]

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}

set ::work [file join [pwd] direct_work]
file mkdir $::work
set ::workers [expr {min(2, [::wovel::pool::default_workers])}]
proc units {fam} { ::wovel::libcheck::units [::wovel::bench::Header $fam] }

test direct-crossings.1 {crossings of a sampled ramp are exact; several are all found} -body {
    # Guards Crossings: a linear segment is crossed where the line says, with its direction; a
    # pulse crosses a level twice. Fails if interpolation or direction is wrong.
    set data {}
    foreach {t v} {0 0 1 0 3 2 4 2 5 0} { lappend data $t $v 0 0 0 }
    set c [::wovel::direct::Crossings $data 5 1 0.5]
    list $c [catch {::wovel::direct::OneCrossing $data 1 0.5 "output a"} m] $m \
        [catch {::wovel::direct::OneCrossing $data 1 3.0 "output a"} m2] $m2
} -result {{{1.5 rise} {4.75 fall}} 1 {output a crosses 0.5 V 2 times (once expected)} 1 {output a crosses 3 V 0 times (once expected)}}

test direct-1 {direct runs meet the known answers of an independent deck: 64 values, sense by the waveform} -constraints kit -body {
    # Guards the reference itself, and with it what it shares with the characterisation (the
    # cell netlists, the model include): every value within max(5 %, 2 ps) of a deck that is not
    # the project's. Fails on a factor, a swapped edge, a derate applied backwards.
    set rows [::known::read_table [file join $::here fixtures c-direct-runs expected.tsv]]
    set bad {}
    set senses {}
    set worst 0
    foreach fam {hd hdll} {
        set mine [lmap r $rows {expr {[dict get $r family] eq $fam ? $r : [continue]}}]
        set items [lmap r $mine {list $fam [dict get $r cell] [dict create pin [dict get $r pin] side [dict get $r side]] \
            [dict get $r transition] [dict get $r load]}]
        set res [::wovel::direct::run $items [units $fam] -rundir [file join $::work known] -workers $::workers]
        foreach r $mine x $res {
            lappend senses [dict get $x sense]
            foreach k $::known::kinds {
                set g [::wovel::libcheck::table_gate [dict get $x $k] [dict get $r $k]]
                set worst [expr {max($worst, [dict get $g ratio])}]
                if {![dict get $g pass]} { lappend bad "$fam [dict get $r cell] line [dict get $r line] $k: [dict get $x $k] vs [dict get $r $k]" }
            }
        }
    }
    puts "direct runs against the known answers: worst [format %.2f $worst] of the limit"
    list $bad [lsort -unique $senses] [llength $senses]
} -result {{} negative_unate 16}

test direct-2 {the library's units: time_unit, capacitive_load_unit and the derate move the point and the values the right way} -constraints kit -body {
    # Guards the conversions: the same physical point asked in ps and fF gives the same delays
    # in ps (1000 x the ns values); a derate of 0.5 with twice the index is the same ramp and gives
    # the same delays, transitions twice as large. Fails if a unit or the derate is applied
    # backwards (a factor of 10^6 or 4 off).
    set u [units hd]
    set arc [dict create pin A side {}]
    set ref [lindex [::wovel::direct::run [list [list hd inv_2 $arc 0.5 0.02]] $u -rundir [file join $::work units] -workers 1] 0]
    set ups [dict merge $u [dict create time_ns 1e-3 cap_pf 1e-3]]
    set ps [lindex [::wovel::direct::run [list [list hd inv_2 $arc 500 20]] $ups -rundir [file join $::work units] -workers 1] 0]
    set half [dict merge $u [dict create derate 0.5]]
    set hd [lindex [::wovel::direct::run [list [list hd inv_2 $arc 1.0 0.02]] $half -rundir [file join $::work units] -workers 1] 0]
    set out {}
    foreach k $::known::kinds {
        lappend out [expr {abs([dict get $ps $k] / (1000 * [dict get $ref $k]) - 1) < 1e-3}]
    }
    foreach k {cell_rise cell_fall} { lappend out [expr {abs([dict get $hd $k] / [dict get $ref $k] - 1) < 1e-3}] }
    foreach k {rise_transition fall_transition} { lappend out [expr {abs([dict get $hd $k] / (2 * [dict get $ref $k]) - 1) < 1e-3}] }
    set out
} -result {1 1 1 1 1 1 1 1}

test direct-3 {a window too short grows until the output settles; the values do not depend on it} -constraints kit -body {
    # Guards the rounds: with the first window cut to 50 ps (no ramp or load term) a 4.2 ns
    # input into 0.1 pF must run again with longer windows and give the known answer. Fails if
    # an unsettled run is read as a value.
    set saved [list $::wovel::direct::window_min_ns $::wovel::direct::window_ramps $::wovel::direct::window_ohm]
    set ::wovel::direct::window_min_ns 0.05
    set ::wovel::direct::window_ramps 0.0
    set ::wovel::direct::window_ohm 0.0
    try {
        set r [lindex [::wovel::direct::run [list [list hd inv_2 [dict create pin A side {}] 4.2 0.1]] [units hd] \
            -rundir [file join $::work short] -workers 1] 0]
    } finally {
        lassign $saved ::wovel::direct::window_min_ns ::wovel::direct::window_ramps ::wovel::direct::window_ohm
    }
    # Known answer (c-direct-runs, hd inv_2 4.2 ns / 0.1 pF): cell_rise 3.8882 ns, fall_transition 0.94025 ns.
    list [expr {[dict get $r rounds] > 1}] [expr {abs([dict get $r cell_rise] / 3.8882 - 1) < 0.005}] \
        [expr {abs([dict get $r fall_transition] / 0.94025 - 1) < 0.01}]
} -result {1 1 1}

test direct-4 {an output that does not switch is an error naming the cell, the arc and the point} -constraints kit -body {
    # Guards the failure path: nand2_1 A with B = 0 holds the output high; after the rounds
    # (two here) the run is an error, never a value.
    set saved $::wovel::direct::rounds
    set ::wovel::direct::rounds 2
    try {
        set rc [catch {::wovel::direct::run [list [list hd nand2_1 [dict create pin A side {B 0}] 0.5 0.01]] [units hd] \
            -rundir [file join $::work stuck] -workers 1} msg]
    } finally {
        set ::wovel::direct::rounds $saved
    }
    list $rc [string match "*sky130_fd_sc_hd__nand2_1 A (B=0) at input transition 0.5, load 0.01*after 2 runs*output a moved*" $msg]
} -result {1 1}

test direct-5 {a simulator that fails gives an error naming the point, not a value} -constraints kit -body {
    set rc [catch {::wovel::direct::run [list [list hd inv_2 [dict create pin A side {}] 0.5 0.02]] [units hd] \
        -rundir [file join $::work false] -workers 1 -ngspice /bin/false} msg]
    list $rc [string match "*sky130_fd_sc_hd__inv_2 A (no side input) at input transition 0.5, load 0.02*ngspice exit code 1*" $msg]
} -result {1 1}

cleanupTests
