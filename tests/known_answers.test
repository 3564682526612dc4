# Guards the characterisation's measurement against known answers made by a deck that is not the
# project's (tests/fixtures/c-direct-runs: hd and hdll inv_2 and nand2_1, four points each, off
# any grid; .ci/run runs the same runner on the shared case itself), and guards the runner
# (tests/known_answers.tcl): it must fail on a missing, empty or unparsable table, on a value just
# past max(5 %, 2 ps) on either side for each table type, and on the values a planted fault in
# the characterisation's reader touches (a patch applied to a scratch copy: every cell_fall 0.8
# fast; every transition multiplied by the derate instead of divided), while a value just inside
# passes. It fails if the characterisation misses a known answer, if the runner passes a table
# it cannot read, or if a planted fault goes unseen or shows on a value it does not touch.
# Kit tests need $PDK_ROOT and ngspice; without them each fails naming what is missing.
# Run: tclsh tests/all.tcl known_answers  (about 30 s on 2 cores: 16 points, then cached)
package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
package require wovel
source [file join $::here known_answers.tcl]
source [file join $::here patched.tcl]

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}

set ::work [file join [pwd] known_work]
file mkdir $::work
set ::case [file join $::here fixtures c-direct-runs expected.tsv]
set ::rundir [file join $::work run]
set ::workers [expr {min(2, [::wovel::pool::default_workers])}]
set ::header [join $::known::columns \t]

proc table {name lines} {
    set p [file join $::work $name]
    ::wovel::write_file $p [join $lines \n]\n
    return $p
}
# The message of a read error, FILE:LINE form checked by the caller.
proc read_error {path} {
    if {![catch {::known::read_table $path} m]} { return "read without error" }
    return $m
}

test known-read.1 {a missing, empty or header-only table is an error naming the file} -body {
    set out {}
    lappend out [string match "*nothere.tsv: no such file*" [read_error [file join $::work nothere.tsv]]]
    lappend out [string match "*empty.tsv: empty*" [read_error [table empty.tsv {}]]]
    lappend out [string match "*header.tsv: a header and no rows*" [read_error [table header.tsv [list $::header]]]]
} -result {1 1 1}

test known-read.2 {a row it cannot parse is an error at FILE:LINE} -body {
    # Guards the parse: each garbled row names its line; none is skipped or given a default.
    set ok "hd\tinv_2\tA\t-\t0.5\t0.02\t0.5\t0.3\t0.3\t0.1"
    set out {}
    foreach {name bad want} [list \
        fields "hd\tinv_2\tA\t-\t0.5\t0.02\t0.5\t0.3\t0.3" "*fields.tsv:3: 9 fields, the header has 10" \
        number "hd\tinv_2\tA\t-\t0.5\t0.02\tfast\t0.3\t0.3\t0.1" "*number.tsv:3: cell_rise_ns \"fast\" is not a positive number" \
        negative "hd\tinv_2\tA\t-\t0.5\t-0.02\t0.5\t0.3\t0.3\t0.1" "*negative.tsv:3: load_pf \"-0.02\" is not a positive number" \
        side "hd\tnand2_1\tA\tB:1\t0.5\t0.02\t0.5\t0.3\t0.3\t0.1" "*side.tsv:3: side \"B:1\": expected PIN=0|1 terms or -" \
        family "nokit\tinv_2\tA\t-\t0.5\t0.02\t0.5\t0.3\t0.3\t0.1" "*family.tsv:3: unknown library \"nokit\" (known: hd, hdll)"] {
        lappend out [string match $want [read_error [table $name.tsv [list $::header $ok $bad]]]]
    }
    set noc [table nocol.tsv [list [join [lrange $::known::columns 0 end-1] \t] $ok]]
    lappend out [string match "*nocol.tsv:1: header lacks column \"fall_transition_ns\"*" [read_error $noc]]
} -result {1 1 1 1 1 1}

test known-read.3 {the case copy parses: 16 rows, both libraries, every table type} -body {
    set rows [::known::read_table $::case]
    list [llength $rows] [lsort -unique [lmap r $rows {dict get $r family}]] [lsort -unique [lmap r $rows {dict get $r cell}]]
} -result {16 {hd hdll} {inv_2 nand2_1}}

test known-1 {the characterisation's measurement meets every known answer} -constraints kit -body {
    # Guards the code that fills the tables (deck, reader, units) against a deck that is not the
    # project's: 64 values within max(5 %, 2 ps). Fails on a factor, a swapped edge or a derate
    # applied the wrong way.
    set r [::known::check $::case -rundir $::rundir -workers $::workers]
    puts "known answers: worst [format %.2f [lindex [dict get $r worst] 0]] of the limit: [lindex [dict get $r worst] 1]"
    list [dict get $r pass] [dict get $r values] [dict get $r failed]
} -result {1 64 {}}

# A two-row table from the case's first two hd inv_2 rows with one value of one row replaced.
proc planted {name row kind value} {
    set lines [split [string trim [::wovel::read_file $::case]] \n]
    set head [split [lindex $lines 0] \t]
    set rows [lrange $lines 1 2]
    set col [lsearch -exact $head ${kind}_ns]
    set f [split [lindex $rows $row] \t]
    lset f $col [format %.9g $value]
    lset rows $row [join $f \t]
    table $name [list [lindex $lines 0] {*}$rows]
}

test known-2 {a value just past max(5 %, 2 ps) fails, just inside passes: each table type, each side, the 2 ps floor} -constraints kit -body {
    # Guards the gate of the runner on every kind: the known value is moved so that the
    # characterisation's value lies 1.001 (past) or 0.999 (inside) of the limit above or below
    # it. Row 2 (hd inv_2 0.05 ns / 2 fF) has values under 40 ps, where the 2 ps floor is the
    # limit; row 3 (0.5 ns / 20 fF) is ruled by 5 %. Fails if a past value passes, an inside value
    # fails, or a failure lands on another row or kind.
    set base [::known::check [table base.tsv [lrange [split [string trim [::wovel::read_file $::case]] \n] 0 2]] -rundir $::rundir -workers 1]
    set sims [dict create]
    foreach row {0 1} {
        set r [lindex [::known::read_table $::case] $row]
        set arc [::known::arc_of $r $::case [file join $::rundir arcs] 1]
        dict set sims $row [lindex [::wovel::char::run_points hd inv_2 $arc [list [list [dict get $r transition] [dict get $r load]]] \
            -rundir [file join $::rundir char] -workers 1] 0]
    }
    set out {}
    foreach row {0 1} {
        foreach kind $::known::kinds {
            set sim [dict get $sims $row $kind]
            foreach side {above below} {
                foreach {how f} {past 1.001 inside 0.999} {
                    # known v with |sim - v| = f x max(0.05 |v|, 0.002).
                    set s [expr {$side eq "above" ? 1 : -1}]
                    set v5 [expr {$sim / (1 - $s * 0.05 * $f)}]
                    set v [expr {abs($sim - $v5) >= 0.002 * $f ? $v5 : $sim + $s * 0.002 * $f}]
                    set r [::known::check [planted p_${row}_${kind}_${side}_$how.tsv $row $kind $v] -rundir $::rundir -workers 1]
                    set failed [dict get $r failed]
                    set ok [expr {$how eq "past" ? [llength $failed] == 1 && [string match "*.tsv:[expr {$row + 2}]: * $kind *" [lindex $failed 0]] : ![llength $failed]}]
                    if {!$ok} { lappend out "row $row $kind $side $how: $failed" }
                }
            }
        }
    }
    list [dict get $base pass] $out
} -result {1 {}}

# The script a patched copy runs: the same runner on the same case and run folder (its decks are
# found done there; only the copy's reading of them differs).
proc copy_script {} {
    string cat "source [list [file join $::here known_answers.tcl]]\n" \
        "puts \[list \[::known::check [list $::case] -rundir [list $::rundir] -workers $::workers\]\]"
}

test known-3 {planted: every cell_fall read 0.8 fast (a patch on a copy) fails on exactly the 16 cell_fall values} -constraints kit -body {
    # Guards the runner against a fault in the characterisation's reader: the copy's
    # run_points reads the same cached runs and reports cell_fall 20 % fast. Fails if any
    # cell_fall passes or any other value fails.
    set dest [::patched::copy char_cell_fall_fast [file join $::work copy_fall]]
    set r [::patched::run $dest [copy_script]]
    set r [lindex $r 0]
    set kinds [lsort -unique [lmap f [dict get $r failed] {lindex [regexp -inline { (cell_rise|cell_fall|rise_transition|fall_transition) } $f] 1}]]
    set rels [lmap f [dict get $r failed] {lindex [regexp -inline {[-+][0-9.]+ %} $f] 0}]
    list [dict get $r pass] [llength [dict get $r failed]] $kinds [lsort -unique [lmap x $rels {expr {[string trim $x { %}] < -15}}]]
} -result {0 16 cell_fall 1}

test known-4 {planted: transitions multiplied by the derate (a patch on a copy) fail on exactly the 16 hdll transition values} -constraints kit -body {
    # Guards the runner against a units fault that only one library shows (hdll's derate 0.75;
    # hd's is 1): every hdll rise_transition and fall_transition is 0.5625 of the known answer.
    # Fails if one passes, or any hd value or any delay fails.
    set dest [::patched::copy char_transition_times_derate [file join $::work copy_derate]]
    set r [::patched::run $dest [copy_script]]
    set r [lindex $r 0]
    set what [lsort -unique [lmap f [dict get $r failed] {lindex [regexp -inline {: (hdll|hd) } $f] 1}]]
    set kinds [lsort -unique [lmap f [dict get $r failed] {lindex [regexp -inline { (cell_rise|cell_fall|rise_transition|fall_transition) } $f] 1}]]
    list [dict get $r pass] [llength [dict get $r failed]] $what $kinds
} -result {0 16 hdll {fall_transition rise_transition}}

cleanupTests
