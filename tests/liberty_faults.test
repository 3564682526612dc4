# Guards the checks of a written Liberty library (tcl/wovel/libcheck.tcl) against planted faults
# (issue 8): a small library (hd inv_2 and nand2_1, the characterisation's default 9 x 9 grid)
# is written by ::wovel::char::characterize and checked clean; then each fault is planted and
# must be caught by check 2 or 3 on the arc (for an area, the cell) it touches, asserted on its
# measured value, while the arcs it does not touch still pass:
#   (a) cell_rise and cell_fall swapped on nand2_1 A (text edit of the written library);
#   (b) capacitive_load_unit written as 1 ff while the values are in pF;
#   (c) timing_sense of inv_2 A written positive_unate;
#   (d) one transistor's length doubled (inv_2 nfet X0, one of its two pull-downs) in the
#       netlist copy the characterisation simulates, while the checks' direct runs read the
#       kit's cell (the falling edge about a third slower: still inside the kit-median gate, so
#       the cell is written, and check 2 must see it);
#   (e) max_capacitance of inv_2 written as the smallest load of its grid (min for max);
#   (f) rise_capacitance of nand2_1 A written twice its value;
#   (g) every cell_fall read 0.8 fast by the characterisation (a patch on a scratch copy of the
#       project, tests/patches/char_cell_fall_fast.patch);
#   (h) every transition multiplied by slew_derate_from_library instead of divided (a patch on a
#       copy, tests/patches/char_transition_times_derate.patch): nothing in hd (derate 1), every
#       transition of hdll inv_2 (9 x 9, characterised for this) 0.5625 of its value;
#   (i) every cell's area written twice its cell LEF's W x H (a patch on a copy,
#       tests/patches/char_area_twice.patch): the area check of check 3 on both cells.
# Faults (g) and (h) are in the characterisation's own reading of its runs: the checks catch
# them because their direct runs share no deck, measurement or conversion with it; (i) is in
# the writer, whose LEF reading the area check does not share.
# A fault that is not caught, or caught through a simulator error rather than a value, fails.
# Needs $PDK_ROOT and ngspice; without them each test fails naming what is missing.
# Run: tclsh tests/all.tcl liberty_faults  (about 3 min on 2 cores: 5 characterised arcs, the
# direct runs, shared through the run folder's deck cache)

package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[lsearch -exact $auto_path [file join $::root tcl]] < 0} {
    lappend auto_path [file join $::root tcl]
}
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}
source [file join $::here patched.tcl]

set ::work [file join [pwd] liberty_faults_work]
file mkdir $::work
set ::workers [expr {min(3, [::wovel::pool::default_workers])}]
set ::cells {inv_2 nand2_1}
# One run folder for every check: the direct runs of a faulted library that asks for the same
# points as the clean one are found in its deck cache.
set ::checkdir [file join $::work check]

proc check {lib {fam hd}} { ::wovel::libcheck::run $lib $fam -rundir $::checkdir -workers $::workers }
proc write {name text} {
    set p [file join $::work $name]
    ::wovel::write_file $p $text
    return $p
}
# The text of timing group N (0-based) of CELL in TEXT: {start end} character range.
proc group_range {text cell pin} {
    set c [string first "cell (\"sky130_fd_sc_hd__$cell\")" $text]
    set r [string first "related_pin : \"$pin\";" $text $c]
    set s [string last "timing ()" $text $r]
    # The group ends at the next timing group or the end of the pin.
    set e [string first "timing ()" $text [expr {$r + 1}]]
    set e2 [string first "cell (" $text [expr {$r + 1}]]
    if {$e < 0 || ($e2 >= 0 && $e2 < $e)} { set e $e2 }
    if {$e < 0} { set e [string length $text] }
    list $s [expr {$e - 1}]
}
# Every failing verdict of a result: {check cell group/pin kind} entries.
proc failures {r} {
    set out {}
    dict for {c gs} [dict get $r check2] {
        dict for {g e} $gs {
            if {[dict get $e problem] ne ""} { lappend out [list check2 $c $g problem]; continue }
            dict for {k x} [dict get $e kinds] { if {![dict get $x pass]} { lappend out [list check2 $c $g $k] } }
        }
    }
    dict for {c gs} [dict get $r check3 sense] {
        dict for {g e} $gs {
            if {![dict get $e pass]} { lappend out [list sense $c $g] }
            if {[dict exists $e function_pass] && ![dict get $e function_pass]} { lappend out [list function $c $g] }
        }
    }
    dict for {c ps} [dict get $r check3 caps] {
        dict for {p e} $ps {
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {![dict get $e $a pass]} { lappend out [list caps $c $p $a] }
            }
        }
    }
    dict for {c gs} [dict get $r check3 max] {
        dict for {g e} $gs { if {![dict get $e pass]} { lappend out [list max $c $g] } }
    }
    dict for {c e} [dict get $r check3 area] {
        if {![dict get $e pass]} { lappend out [list area $c] }
    }
    return $out
}

if {[testConstraint kit]} {
    set ::t0 [clock milliseconds]
    set ::clean [file join $::work clean.lib]
    ::wovel::char::characterize -lib hd -cells $::cells -out $::clean -workers $::workers \
        -rundir [file join $::work char]
    set ::text [::wovel::read_file $::clean]
    set ::r0 [check $::clean]
    set ::clean_hdll [file join $::work clean_hdll.lib]
    ::wovel::char::characterize -lib hdll -cells inv_2 -out $::clean_hdll -workers $::workers \
        -rundir [file join $::work char_hdll]
    set ::r0_hdll [check $::clean_hdll hdll]
    puts "liberty_faults: clean libraries written and checked in [expr {[clock milliseconds] - $::t0}] ms"
}

# Characterise CELLS of FAMILY with the code of a copy of the project that PATCH was applied to,
# in the clean run's folder (its decks are found done; only the copy's reading of them differs,
# unless the fault moves the grid). Returns {rc message}: what the copy's `characterize` says
# (0 and "" when it wrote OUT; 1 and its error when it refused, e.g. the kit-median gate left
# every cell out). Then, whatever `characterize` did, the copy writes every table it measured to
# TABLES (the text a characterisation without the kit-median gate would write), so that the
# checks can be run on the fault's own numbers.
proc patched_library {patch family cells rundir out tables} {
    set dest [file join $::work copy_$patch]
    if {![file isdirectory $dest]} { ::patched::copy $patch $dest }
    ::patched::run $dest [string cat \
        "set opts [list [list -lib $family -cells $cells -out $out -workers $::workers -rundir $rundir]]\n" \
        "set rc \[catch {::wovel::char::characterize {*}\$opts} msg\]\n" \
        "set data \[::wovel::char::characterize_cells [list $family] [list $cells] -rundir [list $rundir] -workers $::workers\]\n" \
        "::wovel::write_atomic [list $tables] \[::wovel::char::library_text [list $family] \$data\]\n" \
        {puts [list $rc [expr {$rc ? $msg : ""}]]}]
}

test liberty_faults-clean {the clean libraries pass checks 2 and 3 on every arc, pin and cell area} -constraints kit -body {
    # Guards the baseline the faults are measured against: with nothing planted, no check-2 or
    # check-3 verdict fails. Fails if the checks reject a correct library (then no fault below
    # would prove anything).
    list [failures $::r0] [dict get $::r0 gates check2] [dict get $::r0 gates check3_sense] \
        [dict get $::r0 gates check3_function] [dict get $::r0 gates check3_pins] \
        [dict get $::r0 gates check3_caps] [dict get $::r0 gates check3_max] \
        [dict get $::r0 gates check3_area] [failures $::r0_hdll]
} -result {{} 1 1 1 1 1 1 1 {}}

test liberty_faults-a {cell_rise and cell_fall swapped on nand2_1 A: check 2 on that arc, both edges} -constraints kit -body {
    # Guards check 2 per edge: the swapped tables of nand2_1's A group differ from the direct
    # runs by far more than max(5 %, 2 ps) on both delay tables, and only there. Fails if the
    # swap passes, or if any other arc or table fails.
    lassign [group_range $::text nand2_1 A] s e
    set g [string range $::text $s $e]
    # Before the swap the two tables must differ by more than the tolerance somewhere.
    set g2 [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $g]
    set r [check [write fault_a.lib [string replace $::text $s $e $g2]]]
    set w [dict get $r check2 nand2_1 A kinds cell_rise worst]
    list [failures $r] [expr {abs([dict get $w rel]) > 0.2}] \
        [expr {abs([dict get $r check2 nand2_1 A kinds cell_fall worst rel]) > 0.2}]
} -result {{{check2 nand2_1 A cell_rise} {check2 nand2_1 A cell_fall}} 1 1}

test liberty_faults-b {capacitive_load_unit written as 1 ff: every table arc and every pin capacitance} -constraints kit -body {
    # Guards the units: the same numbers read in fF put every load 1000 times lower, so the
    # direct runs see other delays, and every pin capacitance is 1000 times off the second
    # method. Fails if any arc's delay tables or any pin capacitance passes.
    set t [string map {{capacitive_load_unit (1, "pf");} {capacitive_load_unit (1, "ff");}} $::text]
    if {$t eq $::text} { error "no capacitive_load_unit (1, \"pf\") in the written library" }
    set r [check [write fault_b.lib $t]]
    set f [failures $r]
    set out {}
    foreach {c g} {inv_2 A nand2_1 A nand2_1 B} {
        lappend out [expr {[lsearch -exact $f [list check2 $c $g cell_rise]] >= 0 || [lsearch -exact $f [list check2 $c $g cell_fall]] >= 0}]
    }
    foreach {c p} {inv_2 A nand2_1 A nand2_1 B} {
        set x [dict get $r check3 caps $c $p capacitance]
        lappend out [expr {[dict get $x rel] < -0.99}]
    }
    set out
} -result {1 1 1 1 1 1}

test liberty_faults-c {timing_sense of inv_2 A written positive_unate: check 3 on that group} -constraints kit -body {
    # Guards the sense run: the pin flipped under the group's side inputs moves the output the
    # other way; the verdict names the simulated sense and the levels. Fails if the wrong sense
    # passes, or another verdict fails (the tables are untouched).
    lassign [group_range $::text inv_2 A] s e
    set g [string range $::text $s $e]
    set g2 [string map {{timing_sense : "negative_unate";} {timing_sense : "positive_unate";}} $g]
    if {$g2 eq $g} { error "inv_2 A has no negative_unate timing_sense" }
    set r [check [write fault_c.lib [string replace $::text $s $e $g2]]]
    set st [lindex [dict get $r check3 sense inv_2 A states] 0]
    list [failures $r] [dict get $st simulated] [expr {[dict get $st after_rise] < 0.1 && [dict get $st after_fall] > 1.3}]
} -result {{{sense inv_2 A}} negative_unate 1}

test liberty_faults-d {both pull-down nfets' length doubled in the characterised netlist: check 2 on inv_2's falling edge} -constraints kit -body {
    # Guards the independence of the direct runs: the library is characterised from a netlist
    # copy with X0's and X2's length doubled (-subckt); the checks run the kit's cell, so
    # cell_fall and fall_transition of inv_2 A are slower than the direct runs by more than the
    # tolerance (fall_transition by 11-15 %), measured; the fault stays inside the kit-median
    # gate (the plain netlists' falling edge is fast against the shipped tables), so the cell is
    # written. Fails if the fault passes, or rise_transition (pfets untouched) fails.
    set sub [::wovel::bench::cell_subckt hd inv_2]
    set bad [regsub -all {(\n(X0|X2) [^\n]* l=)150000u} $sub {\1300000u} sub2]
    if {$bad != 2} { error "no X0 and X2 with l=150000u in inv_2" }
    set lib [file join $::work fault_d.lib]
    ::wovel::char::characterize -lib hd -cells {inv_2} -out $lib -workers $::workers \
        -rundir [file join $::work char] -subckt [list inv_2 $sub2]
    set r [check $lib]
    set f [failures $r]
    list [expr {{check2 inv_2 A cell_fall} in $f}] [expr {{check2 inv_2 A fall_transition} in $f}] \
        [expr {[dict get $r check2 inv_2 A kinds fall_transition worst rel] > 0.08}] \
        [dict get $r check2 inv_2 A kinds rise_transition pass] [lsearch -all -inline -not -index 1 $f inv_2]
} -result {1 1 1 1 {}}

test liberty_faults-e {max_capacitance of inv_2 written as the grid's smallest load (min for max): check 3} -constraints kit -body {
    # Guards check 3's max_capacitance verdict: the attribute must be the largest index_2, and a
    # direct run at (max_transition, max_capacitance) must reach at least half of max_transition;
    # the smallest load fails both, measured. Fails if the swap passes or another verdict fails.
    set c [string first {cell ("sky130_fd_sc_hd__inv_2")} $::text]
    set s [string first "max_capacitance : " $::text $c]
    set e [string first ";" $::text $s]
    set lo [lindex [dict get [lindex [dict get [::wovel::liberty::read_cells $::clean sky130_fd_sc_hd__inv_2] sky130_fd_sc_hd__inv_2 pins Y timing] 0] tables cell_rise index_2] 0]
    set r [check [write fault_e.lib [string replace $::text $s $e "max_capacitance : $lo;"]]]
    set m [dict get $r check3 max inv_2 A]
    list [failures $r] [expr {[dict get $m ratio] < 0.5}] [expr {[dict get $m max_capacitance_vs_index_2] < -0.99}]
} -result {{{max inv_2 A}} 1 1}

test liberty_faults-f {rise_capacitance of nand2_1 A written twice its value: check 3 on that pin} -constraints kit -body {
    # Guards the pin-capacitance window against a factor of 2: the doubled value leaves the
    # window against the second method, the pin's other capacitances and pin B stay in. Fails if
    # the doubled value passes or another verdict fails.
    set c [string first {cell ("sky130_fd_sc_hd__nand2_1")} $::text]
    set p [string first {pin ("A")} $::text $c]
    set s [string first "rise_capacitance : " $::text $p]
    set e [string first ";" $::text $s]
    set v [string trim [string range $::text [expr {$s + 19}] [expr {$e - 1}]]]
    set r [check [write fault_f.lib [string replace $::text $s $e "rise_capacitance : [expr {2 * $v}];"]]]
    list [failures $r] [expr {[dict get $r check3 caps nand2_1 A rise_capacitance ratio] > [dict get $::wovel::libcheck::limit cap high]}]
} -result {{{caps nand2_1 A rise_capacitance}} 1}

test liberty_faults-g {every cell_fall read 0.8 fast by the characterisation (a patch on a copy): the kit-median gate writes nothing, check 2 fails every cell_fall} -constraints kit -body {
    # Guards two independent catches of a fault in the code under test: the copy's
    # characterisation reads the same runs and makes every cell_fall 20 % fast. Its own
    # kit-median gate must leave both cells out (cell_fall medians past 25 % against the shipped
    # tables) and write no library; and the tables it measured, written anyway, must fail check 2
    # on cell_fall of each of the three arcs by about -20 %, and nothing else, because the direct
    # runs share no deck, measurement or conversion with it. Fails if the gate writes a library,
    # a cell_fall passes check 2 or another table fails.
    set tables [file join $::work fault_g_tables.lib]
    lassign [patched_library char_cell_fall_fast hd $::cells [file join $::work char] [file join $::work fault_g.lib] $tables] rc msg
    set r [check $tables]
    set rels [lmap {c g} {inv_2 A nand2_1 A nand2_1 B} {
        set w [dict get $r check2 $c $g kinds cell_fall worst]
        expr {[dict get $w rel] < -0.15 && [dict get $w rel] > -0.25}
    }]
    list $rc [regexp {every cell misses the kit-median bound \(inv_2: cell_fall median [0-9.]+ % .*nand2_1: cell_fall median [0-9.]+ %} $msg] \
        [file exists [file join $::work fault_g.lib]] [lsort [failures $r]] $rels
} -result {1 1 0 {{check2 inv_2 A cell_fall} {check2 nand2_1 A cell_fall} {check2 nand2_1 B cell_fall}} {1 1 1}}

test liberty_faults-h {transitions multiplied by the derate (a patch on a copy): nothing in hd; in hdll the gate writes nothing and check 2 fails every transition} -constraints kit -body {
    # Guards the checks against a units fault that one library shows: hd's derate is 1, so the
    # copy writes the clean hd library byte for byte; hdll's is 0.75, so every transition the
    # copy measures is 0.5625 of its value: its kit-median gate must leave inv_2 out, and the
    # tables written anyway must fail check 2 on rise_transition and fall_transition of inv_2 A
    # by about -44 %, its delays passing. (The copy also sizes the load axis from its own wrong
    # transitions, so the direct run at max_capacitance overruns max_transition: check 3 too.)
    # Fails if a transition passes, a delay fails, the gate writes the hdll library, or the hd
    # library changes.
    set hd [file join $::work fault_h_hd.lib]
    lassign [patched_library char_transition_times_derate hd $::cells [file join $::work char] $hd \
        [file join $::work fault_h_hd_tables.lib]] rchd
    set tables [file join $::work fault_h_tables.lib]
    lassign [patched_library char_transition_times_derate hdll inv_2 [file join $::work char_hdll] \
        [file join $::work fault_h.lib] $tables] rc msg
    set r [check $tables hdll]
    set rels [lmap k {rise_transition fall_transition} {
        set w [dict get $r check2 inv_2 A kinds $k worst]
        expr {[dict get $w rel] < -0.35 && [dict get $w rel] > -0.5}
    }]
    list $rchd [expr {[::wovel::read_file $hd] eq $::text}] $rc [string match "*inv_2: *transition median*" $msg] \
        [lsort [failures $r]] $rels
} -result {0 1 1 1 {{check2 inv_2 A fall_transition} {check2 inv_2 A rise_transition} {max inv_2 A}} {1 1}}

test liberty_faults-i {every area written twice the LEF's W x H (a patch on a copy): the area check fails on each cell and nothing else} -constraints kit -body {
    # Guards check 3's area against a fault in the writer: the copy characterises inv_2 and
    # nand2_1 from the clean run's decks (found done, so every table is the clean one) and writes
    # each area as twice the product of its cell LEF's SIZE. The kit-median gate does not look at
    # area, so the library is written; libcheck, reading the LEF by its own code, must fail the
    # area of both cells at a ratio of 2 and pass every other verdict (the unpatched library is
    # the clean test above). Fails if an area passes, or anything else fails.
    set out [file join $::work fault_i.lib]
    lassign [patched_library char_area_twice hd $::cells [file join $::work char] $out \
        [file join $::work fault_i_tables.lib]] rc msg
    set r [check $out]
    list $rc [lsort [failures $r]] [lmap c $::cells {format %.6f [dict get $r check3 area $c ratio]}] \
        [dict get $r gates check3_area] [dict get $r pass]
} -result {0 {{area inv_2} {area nand2_1}} {2.000000 2.000000} 0 0}

cleanupTests
