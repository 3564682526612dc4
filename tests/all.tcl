# Test runner: runs every tests/*.test in its own tclsh (as tcltest's runAllTests would), adds up
# tcltest's own counts and ends with the line CI reads: "N passed, N failed". Any failure, a file
# that dies without its summary, or any skipped test fails the run. A test whose input (the kit,
# ngspice, sta, yosys, the specification) is missing fails naming it (tests/needs.tcl); each
# file's "needs:" lines are repeated at the end.
# usage: tclsh tests/all.tcl ?PATTERN ...?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::env(TCLLIBPATH) [list [file join $root tcl] [file join $root ext]]
set patterns [expr {[llength $argv] ? $argv : "*"}]
set files {}
foreach p $patterns { lappend files {*}[glob -nocomplain -directory $here $p.test] }
set files [lsort -unique $files]
# Each file runs in its own scratch folder outside the repository: tcltest's makeDirectory and
# the benches' run folders (decks, logs, waveforms) land there, never in the work tree.
set tmproot [expr {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmproot wovel_tests_[pid]]
file delete -force $scratch
# Test files that share expensive results (the written-library sample) find the root here.
set ::env(WOVEL_TEST_SCRATCH) $scratch
# The UNMET rows this run measures (tests write SOURCE.rows; `bin/wovel unmet` makes UNMET.md
# from them): WOVEL_UNMET_DIR when given (CI gives it), else build/unmet of the checkout. A run
# of every file starts from an empty folder, so that no row of an earlier run is taken for this
# run's.
if {![info exists ::env(WOVEL_UNMET_DIR)] || $::env(WOVEL_UNMET_DIR) eq ""} {
    set ::env(WOVEL_UNMET_DIR) [file join $root build unmet]
}
if {$patterns eq "*"} { foreach f [glob -nocomplain -directory $::env(WOVEL_UNMET_DIR) *.rows] { file delete $f } }
file mkdir $::env(WOVEL_UNMET_DIR)
set passed 0; set failed 0; set skipped 0; set broken {}; set needs {}
foreach f $files {
    set name [file tail $f]
    puts "==== $name"
    flush stdout
    set t0 [clock milliseconds]
    set wd [file join $scratch [file rootname $name]]
    file mkdir $wd
    cd $wd
    set chan [open |[list [info nameofexecutable] $f 2>@1] r]
    cd $root
    set out ""
    while {[gets $chan line] >= 0} {
        puts $line
        flush stdout
        append out $line \n
    }
    set died [catch {close $chan} msg]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $out -> t p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
        lappend needs {*}[regexp -all -inline -line {^needs: .*$} $out]
        if {$s > 0} { lappend broken "$name: $s test(s) skipped (a test runs or fails; none is skipped)" }
        puts [format "---- %s: %d passed, %d failed, %d skipped (%.1f s)" $name $p $fl $s $dt]
    } else {
        incr failed
        lappend broken "$name: no tcltest summary (exit: $msg)"
        puts "---- $name: died without a summary ($dt s)"
    }
}
if {!$failed && ![llength $broken]} { file delete -force $scratch } else { puts "scratch folders kept: $scratch" }
foreach b $broken { puts "BROKEN: $b" }
foreach n $needs { puts $n }
set bad [expr {$failed + [llength $broken]}]
if {$skipped} {
    puts "$passed passed, $bad failed, $skipped skipped"
} else {
    puts "$passed passed, $bad failed"
}
exit [expr {$bad > 0 ? 1 : 0}]
