# UNMET.md, the one list of what is not met, made from rows files: every producer of a figure
# that may miss (a test on the CI sample, the bench, the full runs) writes its rows, with the
# values it measured, to SOURCE.rows; the list of specification items not built is a committed
# rows file. `bin/wovel unmet` (CI runs it after the tests and the bench) puts them together; a
# source whose rows file is missing is itself a row (not measured), never a silent gap.
namespace eval ::wovel::unmet {
    # Sources, in the order of UNMET.md: name, where its rows file lives (run: the folder of
    # this run's measurements; committed: reports/unmet/, written by a full run or by hand), and
    # what measures it.
    variable sources {
        not_built      {committed {Items of the specification and of issue 1 that are not built (README, "What is not built")}}
        liberty-sample {run       {Written libraries, CI sample (tests/liberty.test: characterised afresh)}}
        signoff-sample {run       {Sign-off gates, CI sample grid (tests/signoff.test)}}
        bench          {run       {Performance goals (make bench)}}
        liberty        {committed {Written libraries, all nine cells (make liberty; reports/liberty.md)}}
        signoff        {committed {Sign-off gates, the whole grid (make signoff; reports/drivers.md, reports/rlc.md)}}
    }
    variable header {| figure | issue | measured | limit |}
}

# One row: a figure, the issue that names it, the measured value, the limit.
proc ::wovel::unmet::row {figure issue measured limit} {
    foreach v [list $figure $issue $measured $limit] {
        if {[string first | $v] >= 0 || [string first \n $v] >= 0} {
            return -code error -errorcode {WOVEL UNMET ROW} "an UNMET row field holds | or a line break: $v"
        }
    }
    return "| $figure | $issue | $measured | $limit |"
}

# The folder of this run's rows: WOVEL_UNMET_DIR, else build/unmet of the checkout.
proc ::wovel::unmet::run_dir {} {
    if {[info exists ::env(WOVEL_UNMET_DIR)] && $::env(WOVEL_UNMET_DIR) ne ""} { return $::env(WOVEL_UNMET_DIR) }
    return [file join $::wovel::root build unmet]
}

# Write SOURCE's ROWS (each made by `row`) to DIR/SOURCE.rows (default: run_dir), replacing what
# an earlier run wrote; no rows is a measurement too (nothing unmet). Returns the path.
proc ::wovel::unmet::write {source rows {dir ""}} {
    variable sources
    if {![dict exists $sources $source]} {
        return -code error -errorcode {WOVEL UNMET SOURCE} "unknown UNMET source \"$source\" (known: [join [dict keys $sources] {, }])"
    }
    if {$dir eq ""} { set dir [run_dir] }
    set lines [list "# $source: [llength $rows] row(s), written [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC"]
    foreach r $rows {
        if {![regexp {^\| [^|]+ \| [^|]+ \| [^|]+ \| [^|]+ \|$} $r]} {
            return -code error -errorcode {WOVEL UNMET ROW} "not an UNMET row: $r"
        }
        lappend lines $r
    }
    ::wovel::write_atomic [file join $dir $source.rows] "[join $lines \n]\n"
}

# Rows of a rows file: {stamp ROWS} (stamp: its first line's time, "" when none).
proc ::wovel::unmet::read_rows {path} {
    set stamp ""
    set rows {}
    foreach l [split [::wovel::read_file $path] \n] {
        if {[regexp {^# .*written (.*)$} $l -> t]} { set stamp $t; continue }
        if {[string match "|*" $l]} { lappend rows $l }
    }
    return [list $stamp $rows]
}

# The text of UNMET.md from this run's rows folder RUNDIR and the committed folder COMMITTED
# (default reports/unmet). Returns dict text T rows N.
proc ::wovel::unmet::assemble {{rundir ""} {committed ""}} {
    variable sources
    variable header
    if {$rundir eq ""} { set rundir [run_dir] }
    if {$committed eq ""} { set committed [file join $::wovel::root reports unmet] }
    set L [list "# Figures not yet met" "" \
        "Made by `bin/wovel unmet` (CI runs it after the tests and the bench) from the rows each producer" \
        "wrote with the values it measured: this run's in its own sections, the full runs' (too long for" \
        "CI) from their committed reports, and the items not built. One row per figure not met, with its" \
        "measured value and limit; a source that wrote no rows file is a row too. No release is cut while" \
        "a row stands." ""]
    set total 0
    dict for {source sw} $sources {
        lassign $sw where what
        set dir [expr {$where eq "run" ? $rundir : $committed}]
        set path [file join $dir $source.rows]
        lappend L "## $what" ""
        if {![file readable $path]} {
            lappend L $header "|---|---|---|---|" \
                [row "$source: not measured" - "no rows file [file tail $path] ([expr {$where eq "run" ? "this run did not write it" : "not committed"}])" -] ""
            incr total
            continue
        }
        lassign [read_rows $path] stamp rows
        if {![llength $rows]} {
            lappend L "Nothing unmet[expr {$stamp ne "" ? " (rows written $stamp)" : ""}]." ""
            continue
        }
        if {$stamp ne ""} { lappend L "Rows written $stamp." "" }
        lappend L $header "|---|---|---|---|" {*}$rows ""
        incr total [llength $rows]
    }
    dict create text [join $L \n] rows $total
}

# Command line: ?-measured DIR? ?-committed DIR? ?-out FILE? (default UNMET.md of the checkout).
# Writes the list and prints it; returns 0.
proc ::wovel::unmet::cli {args} {
    set o [::wovel::options [dict create -measured "" -committed "" -out [file join $::wovel::root UNMET.md]] $args {WOVEL UNMET USAGE}]
    ::wovel::check_out_files [list -out [dict get $o -out]] {} {WOVEL UNMET USAGE}
    set r [assemble [dict get $o -measured] [dict get $o -committed]]
    ::wovel::write_atomic [dict get $o -out] [dict get $r text]
    puts [dict get $r text]
    puts "[dict get $r rows] row(s) -> [dict get $o -out]"
    return 0
}
