# Guards how UNMET.md is made (tcl/wovel/unmet.tcl): from the rows each producer wrote with the
# values it measured, this run's apart from the committed full runs' and the items not built; a
# source whose rows file is missing is a row itself (a check that did not run is never a silent
# gap); a rows file written again replaces the earlier one; a malformed row or an unknown source
# is refused. It fails if UNMET.md could be empty while a source did not report, if an old row
# survives a new measurement, or if a row could break the table.
package require tcltest 2
namespace import ::tcltest::*
package require wovel

set ::work [file join [pwd] unmet_work]
file delete -force $::work
set ::run [file join $::work run]
set ::committed [file join $::work committed]
file mkdir $::run $::committed
proc sources {} { dict keys $::wovel::unmet::sources }

test unmet-1 {every source missing: one row per source, each naming its rows file} -body {
    set r [::wovel::unmet::assemble [file join $::work none] [file join $::work none]]
    list [dict get $r rows] [llength [sources]] \
        [regexp -all -line {^\| \S+: not measured \| - \| no rows file \S+\.rows} [dict get $r text]]
} -result {6 6 6}

test unmet-2 {rows are this run's values; a rewritten source replaces its rows; an empty source says nothing unmet} -body {
    foreach s [sources] { ::wovel::unmet::write $s {} [expr {[lindex [dict get $::wovel::unmet::sources $s] 0] eq "run" ? $::run : $::committed}] }
    set a [::wovel::unmet::row "written hd Liberty: buf_8 left out" 8 "rise_transition median 28.0 %" "25 %"]
    ::wovel::unmet::write liberty-sample [list $a] $::run
    set r1 [::wovel::unmet::assemble $::run $::committed]
    set b [::wovel::unmet::row "written hd Liberty: buf_8 left out" 8 "rise_transition median 31.0 %" "25 %"]
    ::wovel::unmet::write liberty-sample [list $b] $::run
    set r2 [::wovel::unmet::assemble $::run $::committed]
    list [dict get $r1 rows] [string match "*28.0 %*" [dict get $r1 text]] \
        [dict get $r2 rows] [string match "*28.0 %*" [dict get $r2 text]] [string match "*31.0 %*" [dict get $r2 text]] \
        [regexp -all -line {^Nothing unmet} [dict get $r2 text]]
} -result {1 1 1 0 1 5}

test unmet-3 {a field holding | or a line break, a malformed row and an unknown source are refused} -body {
    list [catch {::wovel::unmet::row "a | b" 8 1 2} m1] [string match "*holds |*" $m1] \
        [catch {::wovel::unmet::write liberty-sample {{| only | three | fields |}} $::run} m2] [string match "not an UNMET row*" $m2] \
        [catch {::wovel::unmet::write nokit {} $::run} m3] [string match "unknown UNMET source \"nokit\"*" $m3]
} -result {1 1 1 1 1 1}

test unmet-4 {the committed rows in reports/unmet are well formed, and the sample sources are this run's} -body {
    # Guards the committed sources the full runs wrote (and the list of items not built): every
    # row of each has four fields. The run sources must never be read from the repository.
    set bad {}
    dict for {s sw} $::wovel::unmet::sources {
        if {[lindex $sw 0] ne "committed"} continue
        set p [file join $::wovel::root reports unmet $s.rows]
        if {![file readable $p]} { lappend bad "$s: no $p"; continue }
        foreach r [lindex [::wovel::unmet::read_rows $p] 1] {
            if {![regexp {^\| [^|]+ \| [^|]+ \| [^|]+ \| [^|]+ \|$} $r]} { lappend bad "$s: $r" }
        }
    }
    list $bad [lsort [dict keys [dict filter $::wovel::unmet::sources script {s sw} {expr {[lindex $sw 0] eq "run"}}]]]
} -result {{} {bench liberty-sample signoff-sample}}

cleanupTests
