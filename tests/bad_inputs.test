# Guards the command line against malformed and awkward input: every file of tests/cases/bad/ runs
# through `bin/wovel reduce IN -out OUT.sp -report OUT.json ...` as tests/cases/bad/cases.tcl says.
# Error cases must exit 1 with exactly the expected "wovel: FILE:LINE: message" (paths compared
# relative to the input's and the output's folder) and write nothing: run once with OUT and the
# report absent (they must stay absent) and once with both holding sentinel text (it must stay
# byte-for-byte); in both, no other file (a temporary, a made folder) may appear in the output
# folder and the input must be untouched. Accepted and warning cases must exit 0, print exactly
# the expected warnings on stderr and in the JSON report, and report per sink an Elmore delay
# (sinks[].elmore.original) within 1e-4 of ngspice AC on the same SPICE deck or of the manifest's
# hand value (SPEF). It fails when bad input is read, good input refused, a line is misnamed, a
# value misread, a message names a temporary file, or a run leaves or changes a file it should not.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require json
source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate ngspice {ngspice}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bad [file join $here cases bad]
set wovel [file join $root bin wovel]
set scratch [file normalize [makeDirectory bad_inputs_runs]]

set ::cases {}
proc case {file cliargs kind spec} { lappend ::cases [list $file $cliargs $kind $spec] }
source [file join $bad cases.tcl]

proc slurp {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}
proc spit {path text} {
    set f [open $path wb]
    puts -nonewline $f $text
    close $f
}

# Every file and folder under DIR (hidden ones too): relative name -> contents, or "<dir>".
proc snapshot {dir {prefix ""}} {
    set res [dict create]
    set names [concat [glob -nocomplain -tails -directory $dir *] [glob -nocomplain -tails -directory $dir .*]]
    foreach t [lsort -unique $names] {
        if {$t in {. ..}} continue
        set p [file join $dir $t]
        if {[file type $p] eq "directory"} {
            dict set res $prefix$t/ <dir>
            set res [dict merge $res [snapshot $p $prefix$t/]]
        } else {
            dict set res $prefix$t [slurp $p]
        }
    }
    return $res
}

# What differs between two snapshots: {new NAME} {gone NAME} {changed NAME} ...
proc snapshot_diff {before after} {
    set out {}
    dict for {k v} $after {
        if {![dict exists $before $k]} { lappend out [list new $k] } elseif {[dict get $before $k] ne $v} { lappend out [list changed $k] }
    }
    dict for {k v} $before { if {![dict exists $after $k]} { lappend out [list gone $k] } }
    return [lsort $out]
}

# A fresh run folder for case ID: in/ holds the input copy, out/ the outputs (with a folder sub/,
# a file plain.txt and, when asked for, a link inlink.sp to the input; with variant "sentinel"
# also OUT and the report, holding sentinel text).
# Returns a dict: work indir outdir in out rep argv.
proc setup_case {id file cliargs variant} {
    set work [file join $::scratch $id-$variant]
    file delete -force $work
    set indir [file join $work in]
    set outdir [file join $work out]
    file mkdir $indir $outdir [file join $outdir sub]
    spit [file join $outdir plain.txt] "sentinel: a regular file\n"
    set name [file tail [string trimright $file /]]
    set in [file join $indir $name]
    set src [file join $::bad $file]
    if {[string match */ $file]} {
        file mkdir $in
    } elseif {[file exists $src]} {
        file copy $src $in
    }
    set out [file join $outdir o.sp]
    set rep [file join $outdir r.json]
    if {$variant eq "sentinel"} {
        spit $out "sentinel: OUT before the run\n"
        spit $rep "sentinel: report before the run\n"
    }
    set link [file join $outdir inlink.sp]
    if {[string match *@INLINK* $cliargs]} { file link -symbolic $link $in }
    set map [list @INDIR $indir @INLINK $link @IN $in @DIR $outdir @OUT $out @REP $rep]
    set extra [lmap a $cliargs {string map $map $a}]
    set argv [list $in]
    if {"-out" ni $extra} { lappend argv -out $out }
    if {"-report" ni $extra} { lappend argv -report $rep }
    lappend argv {*}$extra
    return [dict create work $work indir $indir outdir $outdir in $in out $out rep $rep argv $argv]
}

# Runs `wovel reduce ARGV`: {exit-status stdout stderr}.
proc run_wovel {c} {
    set so [file join [dict get $c work] stdout.txt]
    set se [file join [dict get $c work] stderr.txt]
    set status 0
    if {[catch {exec $::wovel reduce {*}[dict get $c argv] >$so 2>$se} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "exec failed: $msg"}]
    }
    return [list $status [slurp $so] [slurp $se]]
}

proc strip_dirs {c text} {
    return [string map [list [dict get $c indir]/ "" [dict get $c outdir]/ ""] $text]
}

# Error case: returns {exit S message M stdout TEXT output-folder {changes} input {changes}}.
proc error_case {id file cliargs variant} {
    set c [setup_case $id $file $cliargs $variant]
    set before [snapshot [dict get $c outdir]]
    set inbefore [snapshot [dict get $c indir]]
    lassign [run_wovel $c] status stdout stderr
    set msg [strip_dirs $c [string trimright $stderr \n]]
    if {[string first \n $msg] < 0 && [string match "wovel: *" $msg]} {
        set msg [string range $msg 7 end]
    } else {
        set msg "(stderr is not one 'wovel: ' line) $msg"
    }
    return [list exit $status message $msg stdout $stdout output-folder [snapshot_diff $before [snapshot [dict get $c outdir]]] \
        input [snapshot_diff $inbefore [snapshot [dict get $c indir]]]]
}

# The reference Elmore delays of a SPICE case: ngspice AC on the input (or on lines A..B of it).
proc ngspice_reference {c spec} {
    set deck [dict get $c in]
    if {[dict exists $spec lines]} {
        lassign [dict get $spec lines] a b
        set lines [lrange [split [slurp $deck] \n] [expr {$a - 1}] [expr {$b - 1}]]
        set deck [file join [dict get $c work] ngspice_lines.sp]
        spit $deck "[join $lines \n]\n"
    }
    set rdrive [expr {[dict exists $spec rdrive] ? [dict get $spec rdrive] : 0.0}]
    # The frequency only: (total R + rdrive) * total C bounds every Elmore delay of the net.
    if {[dict exists $spec tscale]} {
        set tscale [dict get $spec tscale]
    } else {
        set net [::wovel::read_net $deck -net [dict get $spec subckt] -driver [dict get $spec driver]]
        set tscale [expr {([dict get $net total_r] + $rdrive) * [dict get $net total_c]}]
        ::wovel::free_net $net
    }
    return [::wovel::ngspice_ac_elmore $deck [dict get $spec subckt] [dict get $spec pins] [dict get $spec driver] \
        $rdrive [file join [dict get $c work] ngspice] $tscale]
}

# Accepted or warning case: returns what the manifest expects, as measured.
proc accept_case {id file cliargs spec} {
    set c [setup_case $id $file $cliargs absent]
    set before [snapshot [dict get $c outdir]]
    set inbefore [snapshot [dict get $c indir]]
    lassign [run_wovel $c] status stdout stderr
    set res [list exit $status stderr [split [strip_dirs $c [string trimright $stderr \n]] \n]]
    lappend res output-folder [snapshot_diff $before [snapshot [dict get $c outdir]]] \
        input [snapshot_diff $inbefore [snapshot [dict get $c indir]]]
    if {$status != 0 || ![file exists [dict get $c rep]]} { return $res }
    set d [::json::json2dict [slurp [dict get $c rep]]]
    set warnings [lmap w [dict get $d warnings] {
        list [strip_dirs $c [dict get $w file]] [dict get $w line] [dict get $w kind] [dict get $w message]
    }]
    lappend res warning_count [dict get $d warning_count] warnings $warnings \
        ports [dict get $d ports] driver [dict get $d driver]
    if {[dict exists $spec json]} {
        lappend res json [dict map {k v} [dict get $spec json] {
            expr {[dict exists $d $k] ? [dict get $d $k] : "(missing)"}
        }]
    }
    if {[dict exists $spec elmore]} {
        set ref [dict get $spec elmore]
    } else {
        set ref [ngspice_reference $c $spec]
    }
    set elmore {}
    foreach sk [dict get $d sinks] {
        set p [dict get $sk pin]
        set got [dict get $sk elmore original]
        if {![dict exists $ref $p]} {
            lappend elmore $p "no reference for sink (got $got)"
        } elseif {[string is double -strict $got] && abs($got - [dict get $ref $p]) <= 1e-4 * abs([dict get $ref $p])} {
            lappend elmore $p ok
        } else {
            lappend elmore $p "got $got, reference [dict get $ref $p]"
        }
    }
    lappend res elmore $elmore
    return $res
}

proc expected_accept {file kind spec} {
    set warnings [expr {$kind eq "warn" ? [dict get $spec warnings] : {}}]
    set stderr [lmap w $warnings {
        lassign $w line k message
        string cat "wovel: warning: " [file tail $file] ":$line: $message"
    }]
    set res [list exit 0 stderr $stderr output-folder {{new o.sp} {new r.json}} input {} \
        warning_count [llength $warnings] \
        warnings [lmap w $warnings {lassign $w line k message; list [file tail $file] $line $k $message}] \
        ports [dict get $spec pins] driver [dict get $spec driver]]
    if {[dict exists $spec json]} { lappend res json [dict get $spec json] }
    set elmore {}
    foreach p [dict get $spec pins] { if {$p ne [dict get $spec driver]} { lappend elmore $p ok } }
    lappend res elmore $elmore
    return $res
}

test bad-manifest-1 {the corpus holds at least 70 cases and every file it names exists (or is meant not to)} -body {
    set missing {}
    foreach cs $::cases {
        set f [lindex $cs 0]
        if {![file exists [file join $bad $f]] && $f ni {no_such_file.sp in_folder/}} { lappend missing $f }
    }
    list [expr {[llength $::cases] >= 70}] $missing
} -result {1 {}}

set n 0
foreach cs $::cases {
    lassign $cs file cliargs kind spec
    set id [format %03d [incr n]]
    set tag [file rootname [file tail [string trimright $file /]]]
    set title "$file [join $cliargs]"
    switch -- $kind {
        error {
            foreach variant {absent sentinel} {
                test bad-$id-$tag-$variant "error, outputs $variant before: $title" -body {
                    error_case $id $file $cliargs $variant
                } -result [list exit 1 message $spec stdout {} output-folder {} input {}]
            }
        }
        accept - warn {
            # An accepted net without hand Elmore values is checked against ngspice AC.
            test bad-$id-$tag-$kind "$kind: $title" -constraints [expr {[dict exists $spec elmore] ? "" : "ngspice"}] -body {
                accept_case $id $file $cliargs $spec
            } -result [expected_accept $file $kind $spec]
        }
        default {
            test bad-$id-$tag "manifest entry" -body { return "unknown kind '$kind'" } -result {error, accept or warn}
        }
    }
}

cleanupTests
