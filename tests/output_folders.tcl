# The case c-output-folder: every command option that names a file the run writes, given a
# folder, must be refused before any work starts: a non-zero exit, a message naming the option
# and the path, and nothing new left behind (no file at the path, nothing, hidden or not, inside
# the folder, no new folder).
#
#   tclsh tests/output_folders.tcl CASEDIR ?-only PATTERN? ?-bin PROGRAM?
#
# Each option of `runs` is given each path of `forms` in a scratch folder made fresh for that run
# (the working folder of the run): an existing empty folder, the same with a trailing `/`, and a
# name ending in `/` whose folder does not exist, relative and absolute. Every run folder a
# command takes (-rundir) lies inside the scratch folder, so that a command that started its
# work leaves a new folder there. CASEDIR/README.md must exist (the case's statement). -bin runs
# another copy of bin/wovel (a patched one); the inputs stay this checkout's. Prints one line per
# run; exit status 0 only when every run holds. -only PATTERN runs the labels it matches.
namespace eval ::outfolders {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # LABEL -> OPTION and the command line: @PATH the path under test, @RUN a run folder inside
    # the scratch folder, @TESTS this checkout's tests folder. The small inputs the case names
    # (inv_2, -grid 2x2, -grid inv_2): were the path not refused, the run would start at once.
    variable runs {
        "characterize -out"       {-out {characterize -lib hd -cells inv_2 -grid 2x2 -rundir @RUN -out @PATH}}
        "characterize -report"    {-report {characterize -lib hd -cells inv_2 -grid 2x2 -rundir @RUN -out lib.lib -report @PATH}}
        "cells -json"             {-json {cells -cells inv_2 -json @PATH}}
        "arcs -json"              {-json {arcs -lib hd -cells inv_2 -rundir @RUN -json @PATH}}
        "reduce -out"             {-out {reduce @TESTS/cases/tree.sp -out @PATH}}
        "reduce -report"          {-report {reduce @TESTS/cases/tree.sp -out out.sp -report @PATH}}
        "libcheck -report"        {-report {libcheck -hd @TESTS/cases/liberty/good.lib -cells inv_2 -rundir @RUN -report @PATH}}
        "signoff -report"         {-report {signoff -grid inv_2 -workers 1 -rundir @RUN -report @PATH}}
        "signoff -rlc_report"     {-rlc_report {signoff -grid inv_2 -workers 1 -rundir @RUN -rlc_report @PATH}}
        "signoff -drivers_report" {-drivers_report {signoff -grid inv_2 -workers 1 -rundir @RUN -drivers_report @PATH}}
        "unmet -out"              {-out {unmet -measured @RUN -committed @RUN -out @PATH}}
    }
    # FORM -> {the folder made before the run ("" none), the path given}; @SCRATCH the scratch
    # folder (an absolute path).
    variable forms {
        folder          {outdir outdir}
        folder/         {outdir outdir/}
        new/            {"" newdir/}
        absolute-new/   {"" @SCRATCH/newdir/}
    }
}

# Refuses a case folder without its statement.
proc ::outfolders::case_readme {casedir} {
    if {$casedir eq "" || ![file isdirectory $casedir]} { error "no case folder '$casedir'" }
    set readme [file join $casedir README.md]
    if {![file isfile $readme]} { error "no README.md in the case folder '$casedir'" }
    return $readme
}

# Every path under DIR, hidden ones too, each with its type (f, d, l), sorted.
proc ::outfolders::tree {dir} {
    set out {}
    foreach line [split [exec find $dir -mindepth 1 -printf "%P %y\n"] \n] {
        if {$line ne ""} { lappend out $line }
    }
    return [lsort $out]
}

# What is wrong with one run: OPT and PATH as given, RC its exit status, OUT what it printed,
# BEFORE and AFTER the scratch folder's tree (::outfolders::tree). Returns the problems, {} when
# the run was refused as it must be.
proc ::outfolders::verdict {opt path rc out before after} {
    set bad {}
    if {$rc == 0} { lappend bad "exit status 0" }
    if {[string first $path $out] < 0} { lappend bad "the message does not name the path '$path'" }
    if {[string first $opt $out] < 0} { lappend bad "the message does not name the option $opt" }
    foreach e $after { if {$e ni $before} { lappend bad "left behind: $e" } }
    foreach e $before { if {$e ni $after} { lappend bad "removed: $e" } }
    return $bad
}

# Run LABEL (a key of `runs`) with FORM (a key of `forms`) through BIN (default this checkout's
# bin/wovel) in a fresh scratch folder. Returns dict label form path rc out problems.
proc ::outfolders::run_one {label form {bin ""}} {
    variable runs
    variable forms
    variable here
    variable root
    if {$bin eq ""} { set bin [file join $root bin wovel] }
    lassign [dict get $runs $label] opt argl
    lassign [dict get $forms $form] made path
    set scratch [file join [::wovel::bench::TempDir] wovel_outfolders_[pid]_[clock microseconds]]
    file delete -force $scratch
    file mkdir $scratch
    set path [string map [list @SCRATCH $scratch] $path]
    if {$made ne ""} { file mkdir [file join $scratch $made] }
    set argl [string map [list @PATH $path @RUN [file join $scratch run] @TESTS $here] $argl]
    set before [tree $scratch]
    set cwd [pwd]
    cd $scratch
    try {
        set rc [catch {exec $bin {*}$argl 2>@1} out opts]
        if {$rc} {
            set code [lindex [dict get $opts -errorcode] 0]
            set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
        }
        set after [tree $scratch]
    } finally {
        cd $cwd
        file delete -force $scratch
    }
    dict create label $label form $form path $path rc $rc out $out \
        problems [verdict $opt $path $rc $out $before $after]
}

# Every run whose label matches -only PATTERN (string match; default all of `runs`) in every
# form. Returns dict pass 0|1 runs N lines {TEXT ...} (one per run, "ok ..." or "FAIL ...:
# problems"). A pattern that matches no run is an error.
proc ::outfolders::check {args} {
    variable runs
    variable forms
    set o [::wovel::options [dict create -only * -bin ""] $args]
    set labels [lsearch -all -inline -glob [dict keys $runs] [dict get $o -only]]
    if {![llength $labels]} { error "no run matches '[dict get $o -only]' (known: [join [dict keys $runs] {, }])" }
    set lines {}
    set pass 1
    set n 0
    foreach label $labels {
        foreach form [dict keys $forms] {
            incr n
            set r [run_one $label $form [dict get $o -bin]]
            set head "$label '[dict get $r path]' ($form): exit [dict get $r rc]"
            if {[llength [dict get $r problems]]} {
                set pass 0
                lappend lines "FAIL $head: [join [dict get $r problems] {; }]; last line printed: [LastLine [dict get $r out]]"
            } else {
                lappend lines "ok $head: [LastLine [dict get $r out]]"
            }
        }
    }
    dict create pass $pass runs $n lines $lines
}

proc ::outfolders::LastLine {text} {
    string range [lindex [split [string trim $text] \n] end] 0 200
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    package require wovel
    set case [lindex $::argv 0]
    if {$case eq "" || $case in {-h --help}} {
        puts "usage: tclsh tests/output_folders.tcl CASEDIR ?-only PATTERN? ?-bin PROGRAM?"
        exit [expr {$case eq "" ? 2 : 0}]
    }
    set opts [lrange $::argv 1 end]
    if {[catch {
        ::outfolders::case_readme $case
        ::outfolders::check {*}$opts
    } res]} {
        puts "output folders: FAIL: $res"
        exit 1
    }
    foreach l [dict get $res lines] { puts $l }
    set failed [llength [lsearch -all [dict get $res lines] FAIL*]]
    puts "output folders [file tail [file normalize $case]]: [dict get $res runs] runs, $failed failed"
    exit [expr {[dict get $res pass] ? 0 : 1}]
}
