# Known answers for the characterisation's measurement: a table of arc values at points off any
# grid, each made by a deck that is not the project's (the case c-direct-runs), run through the
# code that fills cell_rise, cell_fall, rise_transition and fall_transition
# (::wovel::char::run_points) and compared value by value, limit max(5 %, 2 ps) (the
# table_vs_direct limit, ::wovel::libcheck::table_gate).
#
#   tclsh tests/known_answers.tcl CASEDIR ?-workers N? ?-rundir DIR?
#
# Reads CASEDIR/expected.tsv: a header line with the columns below (tab-separated), then one row
# per point; blank lines and lines starting with # are skipped. A missing or empty file, a
# header without these columns, a row it cannot parse (FILE:LINE) or a point whose arc the cell
# does not have is an error; any value outside the limit fails. Prints one line per value that
# fails and a summary; exit status 0 only when every value of every row passed.
namespace eval ::known {
    variable columns {family cell pin side input_transition_ns load_pf cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns}
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
}

# Rows of a known-answer table: list of dicts family cell pin side (dict) transition load (ns,
# pF) line, and one key per kind (ns).
proc ::known::read_table {path} {
    variable columns
    variable kinds
    if {![file exists $path]} { error "$path: no such file (the case's known answers)" }
    if {[catch {::wovel::read_file $path} text]} { error "$path: cannot read: $text" }
    set rows {}
    set header ""
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        set f [split [string trimright $line \r] \t]
        if {$header eq ""} {
            set header $f
            foreach c $columns {
                if {$c ni $header} { error "$path:$n: header lacks column \"$c\" (has: [join $header {, }])" }
            }
            continue
        }
        if {[llength $f] != [llength $header]} {
            error "$path:$n: [llength $f] fields, the header has [llength $header]"
        }
        set r [dict create line $n]
        foreach c $header v $f { dict set r $c [string trim $v] }
        if {[dict get $r family] ni $::wovel::config::families} {
            error "$path:$n: unknown library \"[dict get $r family]\" (known: [join $::wovel::config::families {, }])"
        }
        foreach c {input_transition_ns load_pf cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns} {
            if {![string is double -strict [dict get $r $c]] || [dict get $r $c] <= 0} {
                error "$path:$n: $c \"[dict get $r $c]\" is not a positive number"
            }
        }
        set side [dict create]
        if {[dict get $r side] ni {- ""}} {
            foreach t [split [dict get $r side] ", "] {
                if {$t eq ""} continue
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $t -> p v]} {
                    error "$path:$n: side \"[dict get $r side]\": expected PIN=0|1 terms or -"
                }
                dict set side $p $v
            }
        }
        set row [dict create line $n family [dict get $r family] cell [dict get $r cell] pin [dict get $r pin] \
            side $side transition [dict get $r input_transition_ns] load [dict get $r load_pf]]
        foreach k $kinds { dict set row $k [dict get $r ${k}_ns] }
        lappend rows $row
    }
    if {$header eq ""} { error "$path: empty (no header, no rows)" }
    if {![llength $rows]} { error "$path: a header and no rows" }
    return $rows
}

# The arc of ROW's cell with ROW's pin and side levels (::wovel::arcs::arcs finds them by a DC
# run of the cell); an error naming the row when the cell has none.
proc ::known::arc_of {row path rundir workers} {
    set fam [dict get $row family]
    set cell [dict get $row cell]
    if {[catch {::wovel::arcs::arcs $fam $cell -rundir $rundir -workers $workers} arcs]} {
        error "$path:[dict get $row line]: $fam $cell: $arcs"
    }
    foreach a $arcs {
        if {[dict get $a pin] eq [dict get $row pin] && [lsort -stride 2 [dict get $a side]] eq [lsort -stride 2 [dict get $row side]]} {
            return $a
        }
    }
    error "$path:[dict get $row line]: $fam $cell has no arc from [dict get $row pin] with the other inputs at \"[dict get $row side]\""
}

# Run every row's point through the characterisation's measurement and compare. Returns dict
# pass 0|1 values N failed {TEXT ...} worst {ratio TEXT}.
proc ::known::check {path args} {
    variable kinds
    set o [dict merge [dict create -workers [::wovel::pool::default_workers] -rundir ""] $args]
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_known_[pid]_[clock milliseconds]] }
    set rows [read_table $path]
    set failed {}
    set worst {0 ""}
    set n 0
    foreach row $rows {
        set arc [arc_of $row $path [file join $rundir arcs] [dict get $o -workers]]
        set r [lindex [::wovel::char::run_points [dict get $row family] [dict get $row cell] $arc \
            [list [list [dict get $row transition] [dict get $row load]]] -rundir [file join $rundir char] \
            -workers [dict get $o -workers]] 0]
        foreach k $kinds {
            incr n
            set g [::wovel::libcheck::table_gate [dict get $r $k] [dict get $row $k]]
            set text [format "%s:%d: %s %s %s (%s) at %s ns / %s pF: %s %.5g ns, known %.5g ns, %+.2f %% (limit %.2f ps)" \
                $path [dict get $row line] [dict get $row family] [dict get $row cell] [dict get $row pin] \
                [expr {[dict size [dict get $row side]] ? [join [lmap {p v} [dict get $row side] {string cat $p = $v}]] : "-"}] \
                [dict get $row transition] [dict get $row load] $k [dict get $r $k] [dict get $row $k] \
                [expr {100.0 * [dict get $g rel]}] [expr {1000.0 * [dict get $g limit]}]]
            if {![dict get $g pass]} { lappend failed $text }
            if {[dict get $g ratio] > [lindex $worst 0]} { set worst [list [dict get $g ratio] $text] }
        }
    }
    dict create pass [expr {![llength $failed]}] rows [llength $rows] values $n failed $failed worst $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    package require wovel
    set case [lindex $::argv 0]
    if {$case eq "" || $case in {-h --help}} {
        puts "usage: tclsh tests/known_answers.tcl CASEDIR ?-workers N? ?-rundir DIR?"
        exit [expr {$case eq "" ? 2 : 0}]
    }
    if {[catch {::known::check [file join $case expected.tsv] {*}[lrange $::argv 1 end]} res]} {
        puts "known answers: FAIL: $res"
        exit 1
    }
    foreach f [dict get $res failed] { puts "FAIL $f" }
    puts [format "known answers %s: %d rows, %d values, %d outside the limit; worst %.2f of the limit: %s" \
        [file tail [file normalize $case]] [dict get $res rows] [dict get $res values] [llength [dict get $res failed]] \
        [lindex [dict get $res worst] 0] [lindex [dict get $res worst] 1]]
    exit [expr {[dict get $res pass] ? 0 : 1}]
}
