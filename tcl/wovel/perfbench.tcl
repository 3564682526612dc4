# Performance bench (`make bench`, bench/run.tcl): large generated RC nets as SPEF, each timed
# in `bin/wovel reduce` and in OpenSTA's arnoldi delay calculator (whole `sta` process: Liberty,
# Verilog, SPEF, delay calculation), wall time and peak RSS by GNU time, one process at a time.
# Also checks Elmore delays of the reports: chains against an exact O(n) walk of the generator's
# values, every net's reduced deck against the original. Prints a table and the goals and writes
# them into a short Markdown report. Loading this file has no side effects.
namespace eval ::wovel::perfbench {
    # Per-segment values of 1 um of met1 (sky130-like), as exact decimals in milli-units:
    # resistor k gets rtab_m[k % 7] mohm, internal node k gets ctab_m[k % 11] aF (1e-3 fF).
    # Deterministic, no random numbers; the co-prime periods give every R/C pairing.
    variable rtab_m {900 915 930 945 960 975 990}
    variable ctab_m {80 82 84 86 88 90 92 94 96 98 100}
    # Fixed sizes of the branched nets (internal nodes).
    variable tree_trunk 50000
    variable tree_branch 5000
    variable tree_sinks 10
    variable mesh_side 316
    variable family hd
    variable transition 0.2
    variable net_name net
    # Stack limit of the sta processes (KB). sta/wire_delays.tcl's report_parasitic_annotation
    # recurses over the net's nodes: with the default 8 MB it segfaulted (signal 11) on the
    # 316x316 mesh and on the 1e6-node chain; read_spef and the arnoldi delays alone ran.
    # Raised for sta only; wovel runs as shipped.
    variable sta_stack_kb 1048576
    # Lines written per chunk.
    variable chunk 20000
    # Goals (issue figures): wall(sta)/wall(wovel) at the largest chain, wovel peak RSS there,
    # and growth of wovel wall time from 1e4 to 1e6 nodes.
    variable goal_ratio 5.0
    variable goal_mem_mb 1024.0
    variable goal_growth 120.0
    # Relative tolerance of the Elmore checks.
    variable elmore_tol 1e-6
}

# --------------------------------------------------------------------------------------------
# SPEF writing

# "1234" milli-units -> "1.234"
proc ::wovel::perfbench::milli {m} {
    return [expr {$m / 1000}].[format %03d [expr {$m % 1000}]]
}

# Sum of TAB[k % len] over k = FIRST..LAST, exact (integers).
proc ::wovel::perfbench::cycle_sum {tab first last} {
    set L [llength $tab]
    set s 0
    for {set r 0} {$r < $L} {incr r} {
        # count of k in [first, last] with k % L == r
        set lo [expr {$first + (($r - $first) % $L + $L) % $L}]
        if {$lo > $last} continue
        incr s [expr {[lindex $tab $r] * (($last - $lo) / $L + 1)}]
    }
    return $s
}

proc ::wovel::perfbench::open_spef {path design} {
    variable family
    set f [open $path w]
    fconfigure $f -translation lf -buffering full -buffersize 1048576
    puts $f "*SPEF \"IEEE 1481-1998\"
*DESIGN \"$design\"
*DATE \"Thu Jan  1 00:00:00 2026\"
*VENDOR \"Wovel\"
*PROGRAM \"wovel perfbench\"
*VERSION \"0.1\"
*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER \[ \]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"
    return $f
}

proc ::wovel::perfbench::conn {f driver sinks total_m} {
    variable net_name
    variable family
    set cell [::wovel::sta::cell $family $::wovel::config::driver_cell]
    set rcv [::wovel::sta::cell $family [dict get $::wovel::config::sdc receiver]]
    puts $f "*D_NET $net_name [milli $total_m]\n*CONN"
    puts $f "*I $driver O *D $cell"
    foreach s $sinks { puts $f "*I $s I *D $rcv" }
}

# Caps on internal nodes 1..N, one per node, streamed.
proc ::wovel::perfbench::write_caps {f n} {
    variable ctab_m
    variable net_name
    variable chunk
    set ct [lmap m $ctab_m {milli $m}]
    set pre " $net_name:"
    puts $f "*CAP"
    set buf ""
    set cnt 0
    for {set k 1} {$k <= $n} {incr k} {
        append buf $k $pre $k " " [lindex $ct [expr {$k % 11}]] \n
        if {[incr cnt] == $chunk} { puts -nonewline $f $buf; set buf ""; set cnt 0 }
    }
    puts -nonewline $f $buf
}

# Chain: drv:Y - net:1 - ... - net:N - rcv:A, N+1 resistors, resistor k ends at node k.
proc ::wovel::perfbench::write_chain {path n} {
    variable rtab_m
    variable ctab_m
    variable net_name
    variable chunk
    set f [open_spef $path chain_$n]
    conn $f drv:Y {rcv:A} [cycle_sum $ctab_m 1 $n]
    write_caps $f $n
    set rt [lmap m $rtab_m {milli $m}]
    set p "$net_name:"
    puts $f "*RES"
    puts $f "1 drv:Y ${p}1 [lindex $rt 1]"
    set buf ""
    set cnt 0
    for {set k 2} {$k <= $n} {incr k} {
        append buf $k " " $p [expr {$k - 1}] " " $p $k " " [lindex $rt [expr {$k % 7}]] \n
        if {[incr cnt] == $chunk} { puts -nonewline $f $buf; set buf ""; set cnt 0 }
    }
    set k [expr {$n + 1}]
    append buf $k " " $p$n " rcv:A " [lindex $rt [expr {$k % 7}]] \n
    puts -nonewline $f $buf
    puts $f "*END"
    close $f
    return [dict create kind chain nodes $n driver drv:Y sinks {rcv:A} \
        total_cap_ff [expr {[cycle_sum $ctab_m 1 $n] / 1000.0}] \
        walk_elmore [chain_elmore $n]]
}

# Exact Elmore delay (s) of the chain's sink, driver an ideal step at drv:Y: the sum over
# resistors k of R_k times the capacitance downstream of it, one backward pass, in exact integer
# milli-units (mohm x aF), independent of the SPEF text.
proc ::wovel::perfbench::chain_elmore {n} {
    variable rtab_m
    variable ctab_m
    set cd 0
    set e 0
    for {set k $n} {$k >= 1} {incr k -1} {
        incr cd [lindex $ctab_m [expr {$k % 11}]]
        incr e [expr {[lindex $rtab_m [expr {$k % 7}]] * $cd}]
    }
    # resistor N+1 (net:N - rcv:A) has no capacitance downstream: the sink pin carries none.
    return [expr {double($e) * 1e-21}]
}

# Tree: a trunk net:1..net:T from drv:Y; branch j (1..S) taps trunk node floor(j*T/S) and runs
# B nodes to sink rj:A. T + S*B internal nodes.
proc ::wovel::perfbench::write_tree {path} {
    variable rtab_m
    variable ctab_m
    variable net_name
    variable chunk
    variable tree_trunk
    variable tree_branch
    variable tree_sinks
    set T $tree_trunk
    set B $tree_branch
    set S $tree_sinks
    set n [expr {$T + $S * $B}]
    set sinks {}
    for {set j 1} {$j <= $S} {incr j} { lappend sinks r$j:A }
    set f [open_spef $path tree_$n]
    conn $f drv:Y $sinks [cycle_sum $ctab_m 1 $n]
    write_caps $f $n
    set rt [lmap m $rtab_m {milli $m}]
    set p "$net_name:"
    puts $f "*RES"
    set r 1
    set buf "1 drv:Y ${p}1 [lindex $rt 1]\n"
    set cnt 0
    for {set k 2} {$k <= $T} {incr k} {
        incr r
        append buf $r " " $p [expr {$k - 1}] " " $p $k " " [lindex $rt [expr {$r % 7}]] \n
        if {[incr cnt] == $chunk} { puts -nonewline $f $buf; set buf ""; set cnt 0 }
    }
    for {set j 1} {$j <= $S} {incr j} {
        set prev $p[expr {$j * $T / $S}]
        set first [expr {$T + ($j - 1) * $B + 1}]
        set last [expr {$first + $B - 1}]
        for {set k $first} {$k <= $last} {incr k} {
            incr r
            append buf $r " " $prev " " $p $k " " [lindex $rt [expr {$r % 7}]] \n
            set prev $p$k
            if {[incr cnt] == $chunk} { puts -nonewline $f $buf; set buf ""; set cnt 0 }
        }
        incr r
        append buf $r " " $prev " r$j:A " [lindex $rt [expr {$r % 7}]] \n
    }
    puts -nonewline $f $buf
    puts $f "*END"
    close $f
    return [dict create kind tree nodes $n driver drv:Y sinks $sinks \
        total_cap_ff [expr {[cycle_sum $ctab_m 1 $n] / 1000.0}]]
}

# Mesh: W x W grid, node (i, j) = net:(i*W + j + 1), resistors to the right and downwards (loops).
# Driver at corner (0, 0); sinks r1 (0, W-1), r2 (W-1, 0), r3 (W-1, W-1), r4 (W-1, W/2), each
# behind one resistor.
proc ::wovel::perfbench::write_mesh {path} {
    variable rtab_m
    variable ctab_m
    variable net_name
    variable chunk
    variable mesh_side
    set W $mesh_side
    set n [expr {$W * $W}]
    set sinks {r1:A r2:A r3:A r4:A}
    set taps [list [expr {$W}] [expr {($W - 1) * $W + 1}] $n [expr {($W - 1) * $W + $W / 2 + 1}]]
    set f [open_spef $path mesh_$n]
    conn $f drv:Y $sinks [cycle_sum $ctab_m 1 $n]
    write_caps $f $n
    set rt [lmap m $rtab_m {milli $m}]
    set p "$net_name:"
    puts $f "*RES"
    set r 1
    set buf "1 drv:Y ${p}1 [lindex $rt 1]\n"
    set cnt 0
    for {set i 0} {$i < $W} {incr i} {
        set base [expr {$i * $W}]
        for {set j 0} {$j < $W} {incr j} {
            set a [expr {$base + $j + 1}]
            if {$j + 1 < $W} {
                incr r
                append buf $r " " $p $a " " $p [expr {$a + 1}] " " [lindex $rt [expr {$r % 7}]] \n
            }
            if {$i + 1 < $W} {
                incr r
                append buf $r " " $p $a " " $p [expr {$a + $W}] " " [lindex $rt [expr {$r % 7}]] \n
            }
            if {[incr cnt] >= $chunk} { puts -nonewline $f $buf; set buf ""; set cnt 0 }
        }
    }
    foreach s $sinks t $taps {
        incr r
        append buf $r " " $p $t " " [lindex [split $s :] 0]:A " " [lindex $rt [expr {$r % 7}]] \n
    }
    puts -nonewline $f $buf
    puts $f "*END"
    close $f
    return [dict create kind mesh nodes $n driver drv:Y sinks $sinks \
        total_cap_ff [expr {[cycle_sum $ctab_m 1 $n] / 1000.0}]]
}

# One net: KIND chain|tree|mesh (N only for chain). Returns the net's facts, with gen_s.
proc ::wovel::perfbench::gen {kind n path} {
    set t0 [clock microseconds]
    switch -- $kind {
        chain { set m [write_chain $path $n] }
        tree  { set m [write_tree $path] }
        mesh  { set m [write_mesh $path] }
        default { return -code error -errorcode {WOVEL BENCH} "unknown net kind '$kind'" }
    }
    dict set m gen_s [expr {([clock microseconds] - $t0) * 1e-6}]
    dict set m spef [file normalize $path]
    return $m
}

# --------------------------------------------------------------------------------------------
# Running

# Generates NETS (list of {label kind n path}) with at most JOBS child tclsh processes at once.
# Returns {label meta ...}; a failed generation raises after all children have ended.
proc ::wovel::perfbench::gen_all {nets jobs} {
    variable gen_done
    variable gen_out
    array unset gen_out
    set root $::wovel::root
    set exe [info nameofexecutable]
    set res [dict create]
    set next 0
    set running 0
    set errs {}
    set n [llength $nets]
    while {$next < $n || $running > 0} {
        while {$running < $jobs && $next < $n} {
            lassign [lindex $nets $next] label kind size path
            set script [format {
                set auto_path [linsert $auto_path 0 %s %s]
                package require wovel
                puts [list ok [::wovel::perfbench::gen %s %s %s]]
            } [list [file join $root tcl]] [list [file join $root ext]] [list $kind] [list $size] [list $path]]
            set ch [open |[list $exe << $script 2>@1] r]
            fconfigure $ch -blocking 0
            set gen_out($label) ""
            fileevent $ch readable [list ::wovel::perfbench::_gen_read $ch $label]
            incr next
            incr running
        }
        vwait ::wovel::perfbench::gen_done
        incr running -1
    }
    foreach item $nets {
        set label [lindex $item 0]
        set out [string trim $gen_out($label)]
        if {[llength $out] == 2 && [lindex $out 0] eq "ok"} {
            dict set res $label [lindex $out 1]
        } else {
            lappend errs "$label: [lindex [split $out \n] 0]"
        }
    }
    if {[llength $errs]} {
        return -code error -errorcode {WOVEL BENCH GEN} "net generation failed: [join $errs {; }]"
    }
    return $res
}

proc ::wovel::perfbench::_gen_read {ch label} {
    variable gen_out
    append gen_out($label) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} msg]} { append gen_out($label) "\n$msg" }
    set ::wovel::perfbench::gen_done $label
}

# Runs CMD (a list) in folder DIR under GNU time, stdout/stderr to files there; with STACK_KB
# the stack limit is raised to it first (ulimit -s). No time limit (limits are counts, not
# seconds). Returns {rc N wall_s S peak_mb MB stdout TEXT stderr TEXT}.
proc ::wovel::perfbench::timed {dir tag cmd {stack_kb ""}} {
    set tf [file join $dir $tag.time]
    set of [file join $dir $tag.stdout]
    set ef [file join $dir $tag.stderr]
    file delete $tf
    set old [pwd]
    cd $dir
    set rc 0
    try {
        set run $cmd
        if {$stack_kb ne ""} { set run [list /bin/sh -c {ulimit -s "$0" && exec "$@"} $stack_kb {*}$run] }
        exec /usr/bin/time -f {%e %M} -o $tf {*}$run >$of 2>$ef </dev/null
    } trap CHILDSTATUS {msg opts} {
        set rc [lindex [dict get $opts -errorcode] 2]
    } on error {msg} {
        set rc -1
        set fh [open $ef a]; puts $fh $msg; close $fh
    } finally {
        cd $old
    }
    set wall ""
    set mb ""
    if {[file readable $tf]} {
        set fh [open $tf]; set tt [read $fh]; close $fh
        # GNU time writes "Command exited with non-zero status N" before the format line.
        set last [lindex [split [string trim $tt] \n] end]
        if {[llength $last] == 2 && [string is double -strict [lindex $last 0]]} {
            set wall [expr {double([lindex $last 0])}]
            set mb [expr {[lindex $last 1] / 1024.0}]
        }
    }
    set r [dict create rc $rc wall_s $wall peak_mb $mb]
    foreach {k f} [list stdout $of stderr $ef] {
        set fh [open $f]; dict set r $k [read $fh]; close $fh
    }
    return $r
}

proc ::wovel::perfbench::first_line {text} {
    foreach l [split $text \n] { if {[string trim $l] ne ""} { return [string trim $l] } }
    return ""
}

proc ::wovel::perfbench::run_wovel {meta dir} {
    set wovel [file join $::wovel::root bin wovel]
    set out [file join $dir reduced.sp]
    set rep [file join $dir report.json]
    file delete $out $rep
    set cmd [list $wovel reduce [dict get $meta spef] -out $out -report $rep]
    set r [timed $dir wovel $cmd]
    dict set r cmd $cmd
    if {[dict get $r rc] != 0} {
        set why [first_line [dict get $r stderr]]
        if {$why eq ""} { set why [first_line [dict get $r stdout]] }
        dict set r error "exit [dict get $r rc]: $why"
        return $r
    }
    if {![file readable $rep]} {
        dict set r error "no report written ($rep)"
        return $r
    }
    package require json
    set fh [open $rep]; set js [read $fh]; close $fh
    if {[catch {::json::json2dict $js} d]} {
        dict set r error "report is not JSON: $d"
        return $r
    }
    dict set r report $d
    return $r
}

proc ::wovel::perfbench::run_sta {meta dir} {
    variable family
    variable transition
    variable net_name
    set job [::wovel::sta::prepare -family $family -spef [dict get $meta spef] -net $net_name \
                 -driver [dict get $meta driver] -sinks [dict get $meta sinks] \
                 -transition $transition -rundir $dir -calculator arnoldi]
    set cmd [list $::wovel::sta::exe -no_init -no_splash -exit $::wovel::sta::script]
    variable sta_stack_kb
    set r [timed $dir sta $cmd $sta_stack_kb]
    # parse writes sta.log and fails on any Warning/Error line, a non-zero exit or a missing value.
    set out "[dict get $r stdout][dict get $r stderr]"
    set warn [regexp -all -line {Warning} $out]
    dict set r warnings $warn
    if {[catch {::wovel::sta::parse $job $out [dict get $r rc]} d]} {
        dict set r error [first_line $d]
    } else {
        dict set r delays $d
    }
    return $r
}

# --------------------------------------------------------------------------------------------
# Report

proc ::wovel::perfbench::fmt {fmt v} {
    if {$v eq "" || ![string is double -strict $v]} { return - }
    return [format $fmt $v]
}

proc ::wovel::perfbench::size_label {n} {
    set e [expr {int(round(log10($n)))}]
    if {$n == int(pow(10, $e))} { return 1e$e }
    return $n
}

proc ::wovel::perfbench::table {rows} {
    set hdr {net nodes sinks {wovel s} {wovel MB} {sta s} {sta MB} {ratio sta/wovel} q {reduced nodes (ports)}}
    set lines [list "| [join $hdr { | }] |" "|[string repeat ---| [llength $hdr]]"]
    foreach row $rows {
        dict with row {}
        # (not expr ?: : it would turn "1.40" back into 1.4)
        set w FAILED; set s FAILED
        if {![dict exists $row wovel error]} { set w [fmt %.2f [dict get $row wovel wall_s]] }
        if {![dict exists $row sta error]} { set s [fmt %.2f [dict get $row sta wall_s]] }
        set q -; set red -
        if {[dict exists $row wovel report]} {
            set rep [dict get $row wovel report]
            set q [dict get $rep q]
            set red "[dict get $rep reduced_size] ([llength [dict get $rep ports]])"
        }
        lappend lines "| $label | [dict get $row meta nodes] | [llength [dict get $row meta sinks]] | $w | [fmt %.0f [dict get $row wovel peak_mb]] | $s | [fmt %.0f [dict get $row sta peak_mb]] | [fmt %.2f $ratio] | $q | $red |"
    }
    return $lines
}

proc ::wovel::perfbench::usage {} {
    return "usage: tclsh bench/run.tcl ?-workdir DIR? ?-sizes '1e4 1e5 1e6'? ?-nets 'chain tree mesh'?
                        ?-report FILE? ?-jobs N? ?-gcd 0|1?
  Generates RC nets as SPEF (chains of each size in -sizes, a 10-sink tree and a 4-sink mesh of
  about 1e5 nodes) into -workdir (default runs/bench), times `bin/wovel reduce` and OpenSTA
  (arnoldi, hd inv_2 stage) on each, one process at a time, checks Elmore delays, prints a table
  and the goals and writes them into -report (default reports/bench.md; '' for none).
  -jobs: parallel net generators (default WOVEL_WORKERS or nproc/2). -gcd 1 (default) also runs
  every net of tests/fixtures/gcd/gcd.spef through the reduction with the automatic order.
  Exit status 1 when a run or a check fails."
}

# main ARGV -> exit code (0: every run and check passed; goals are only printed).
proc ::wovel::perfbench::main {argv} {
    variable tree_trunk
    variable tree_branch
    variable tree_sinks
    variable mesh_side
    variable sta_stack_kb
    if {[lsearch -exact $argv --help] >= 0 || [lsearch -exact $argv -help] >= 0 || [lsearch -exact $argv -h] >= 0} {
        puts [usage]
        return 0
    }
    set root $::wovel::root
    set o [dict create -workdir [file join $root runs bench] -sizes {1e4 1e5 1e6} \
               -nets {chain tree mesh} -report [file join $root reports bench.md] -gcd 1 \
               -jobs [::wovel::pool::default_workers]]
    if {[catch {::wovel::options $o $argv} o]} { puts stderr "$o\n[usage]"; return 2 }
    set sizes {}
    foreach s [dict get $o -sizes] {
        if {![string is double -strict $s] || $s < 2 || $s != int($s)} {
            puts stderr "bad size '$s' (want an integer >= 2, e.g. 1e5)"; return 2
        }
        lappend sizes [expr {int($s)}]
    }
    foreach k [dict get $o -nets] {
        if {$k ni {chain tree mesh}} { puts stderr "unknown net kind '$k' (chain tree mesh)"; return 2 }
    }
    foreach k {-jobs} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 1} {
            puts stderr "$k must be a positive integer"; return 2
        }
    }
    set work [file normalize [dict get $o -workdir]]
    file mkdir $work

    # 1. nets (in parallel)
    set nets {}
    if {"chain" in [dict get $o -nets]} {
        foreach n $sizes {
            set l chain_[size_label $n]
            lappend nets [list $l chain $n [file join $work $l.spef]]
        }
    }
    if {"tree" in [dict get $o -nets]} {
        set l tree${tree_sinks}_[size_label [expr {$tree_trunk + $tree_sinks * $tree_branch}]]
        lappend nets [list $l tree 0 [file join $work $l.spef]]
    }
    if {"mesh" in [dict get $o -nets]} {
        set l mesh4_${mesh_side}x$mesh_side
        lappend nets [list $l mesh 0 [file join $work $l.spef]]
    }
    puts "perfbench: generating [llength $nets] net(s) in $work ([dict get $o -jobs] at once)"
    flush stdout
    set t0 [clock milliseconds]
    set metas [gen_all $nets [dict get $o -jobs]]
    foreach item $nets {
        set l [lindex $item 0]
        puts [format "  %-12s %8d nodes  %6.2f s  %6.1f MB" $l [dict get $metas $l nodes] \
                  [dict get $metas $l gen_s] [expr {[file size [dict get $metas $l spef]] / 1048576.0}]]
    }
    puts [format "  generation took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]

    # 2. timed runs, one process at a time
    set rows {}
    set failures {}
    foreach item $nets {
        set l [lindex $item 0]
        set meta [dict get $metas $l]
        set dir [file join $work $l]
        file delete -force $dir
        file mkdir [file join $dir wovel] [file join $dir sta]
        puts -nonewline "perfbench: $l: wovel reduce ... "; flush stdout
        set w [run_wovel $meta [file join $dir wovel]]
        if {[dict exists $w error]} {
            puts "FAILED ([fmt %.1f [dict get $w wall_s]] s): [dict get $w error]"
            lappend failures "$l: wovel reduce FAILED: [dict get $w error]"
        } else {
            puts "[fmt %.2f [dict get $w wall_s]] s, [fmt %.0f [dict get $w peak_mb]] MB"
        }
        flush stdout
        puts -nonewline "perfbench: $l: sta arnoldi ... "; flush stdout
        set s [run_sta $meta [file join $dir sta]]
        if {[dict exists $s error]} {
            puts "FAILED ([fmt %.1f [dict get $s wall_s]] s): [dict get $s error]"
            lappend failures "$l: sta FAILED: [dict get $s error]"
        } else {
            puts "[fmt %.2f [dict get $s wall_s]] s, [fmt %.0f [dict get $s peak_mb]] MB, no warning"
        }
        flush stdout
        set ratio ""
        if {![dict exists $w error] && ![dict exists $s error] && [dict get $w wall_s] > 0} {
            set ratio [expr {[dict get $s wall_s] / [dict get $w wall_s]}]
        }
        lappend rows [dict create label $l meta $meta wovel $w sta $s ratio $ratio]
    }

    # 3. checks
    lassign [checks $rows] clines cfailures
    lappend failures {*}$cfailures
    # A net without a report cannot be checked: it is already a failure (FAILED run).

    # 4. goals: printed, and each one not met is a row of this run's UNMET rows (bench.rows)
    lassign [goals $rows] glines goalrows

    # 4b. the routed gcd design: every net through the reduction, automatic order
    set gcdlines {}
    if {[dict get $o -gcd]} {
        puts "perfbench: gcd (tests/fixtures/gcd/gcd.spef): every net, automatic order ..."
        flush stdout
        set g [gcd_run [file join $root tests fixtures gcd gcd.spef] [file join $work gcd]]
        set gcdlines [dict get $g lines]
        foreach f [dict get $g failures] { lappend failures "gcd: $f" }
        foreach l $gcdlines { puts "  $l" }
    }

    # 5. output
    set when [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S %Z}]
    set host "[::wovel::pool::nproc] cores"
    set tl [table $rows]
    set out {}
    lappend out "# Wovel performance bench" ""
    lappend out "`make bench` (tcl/wovel/perfbench.tcl), $when, $host. Wall time and peak RSS (MiB)"
    lappend out "of each whole process by GNU time, one process at a time. sta: OpenSTA"
    lappend out "`-calculator arnoldi`, hd inv_2 driver and receivers, reading Liberty, Verilog and the"
    lappend out "same SPEF and computing the wire delays (on the mesh arnoldi drops the loop resistors:"
    lappend out "timed only). ratio = sta s / wovel s. sta runs with `ulimit -s $sta_stack_kb` (KB): with"
    lappend out "the default 8 MB stack its report_parasitic_annotation segfaulted on the mesh and chain_1e6."
    set warned {}
    foreach row $rows {
        if {[dict exists $row sta warnings] && [dict get $row sta warnings]} { lappend warned [dict get $row label] }
    }
    lappend out "sta Warning lines: [expr {[llength $warned] ? "on [join $warned {, }]" : "none on any net"}]."
    lappend out "" {*}$tl ""
    foreach f $failures { if {[string match "*FAILED*" $f]} { lappend out "- $f" } }
    lappend out "" "Checks (Elmore, relative):" ""
    foreach c $clines { lappend out "    $c" }
    if {[llength $gcdlines]} {
        lappend out "" "Routed gcd (tests/fixtures/gcd/gcd.spef, OpenROAD-flow-scripts sky130hd), every net through" \
            "the reduction with the automatic order, in one process:" ""
        foreach l $gcdlines { lappend out "    $l" }
    }
    lappend out "" "Goals:" ""
    foreach g $glines { lappend out "    $g" }
    set text "[join $out \n]\n"
    puts ""
    puts [join $tl \n]
    puts ""
    foreach c $clines { puts $c }
    foreach g $glines { puts "goal $g" }
    ::wovel::unmet::write bench $goalrows
    if {[dict get $o -report] ne ""} {
        set rp [dict get $o -report]
        file mkdir [file dirname $rp]
        set fh [open $rp.tmp w]; puts -nonewline $fh $text; close $fh
        file rename -force $rp.tmp $rp
        puts "report written: $rp"
    }
    if {[llength $failures]} {
        puts "perfbench: [llength $failures] failure(s):"
        foreach f $failures { puts "  $f" }
        return 1
    }
    puts "perfbench: every run and check passed"
    return 0
}

# The bench's checks of ROWS (one per net, as main builds them): one line per net and
# comparison with its worst sink's relative Elmore error, the largest over the net's sinks,
# judged against elmore_tol. Returns {LINES FAILURES}.
proc ::wovel::perfbench::checks {rows} {
    variable elmore_tol
    set clines {}
    set failures {}
    foreach row $rows {
        set l [dict get $row label]
        if {![dict exists $row wovel report]} continue
        set rep [dict get $row wovel report]
        set got [lmap sk [dict get $rep sinks] {dict get $sk pin}]
        if {[lsort $got] ne [lsort [dict get $row meta sinks]]} {
            lappend clines "check $l: report sinks {$got} are not the net's {[dict get $row meta sinks]}  FAIL"
            lappend failures "check failed: $l report sinks {$got}"
            continue
        }
        set worst [dict create]
        foreach sk [dict get $rep sinks] {
            set eo [dict get $sk elmore original]
            set er [dict get $sk elmore reduced]
            if {[dict get $row meta kind] eq "chain"} {
                set ew [dict get $row meta walk_elmore]
                set ref "O(n) walk, [format %.6g [expr {$ew * 1e9}]] ns"
                set cmp [list "original vs $ref" $eo $ew "reduced vs $ref" $er $ew]
            } else {
                set cmp [list "reduced vs original" $er $eo]
            }
            foreach {what v ref} $cmp {
                set e [expr {$v eq "null" || $ref eq "null" || $ref == 0 ? Inf : abs($v - $ref) / abs($ref)}]
                if {![dict exists $worst $what] || $e > [lindex [dict get $worst $what] 0]} {
                    dict set worst $what [list $e [dict get $sk pin]]
                }
            }
        }
        set ns [llength $got]
        dict for {what ep} $worst {
            lassign $ep e pin
            set ok [expr {$e <= $elmore_tol}]
            set desc "$l Elmore $what ([expr {$ns > 1 ? "worst of $ns sinks: $pin" : $pin}])"
            lappend clines [format "check %-72s rel err %.2e <= %.0e  %s" $desc $e $elmore_tol [expr {$ok ? "PASS" : "FAIL"}]]
            if {!$ok} { lappend failures "check failed: $desc: rel err [format %.2e $e] > $elmore_tol" }
        }
    }
    return [list $clines $failures]
}

# The goals of ROWS: the ratio and the peak memory at the largest chain, the growth of wovel's
# wall time from chain_1e4 to chain_1e6. Returns {LINES UNMET-ROWS}: the printed lines and a
# row (::wovel::unmet::row) for each goal not met.
proc ::wovel::perfbench::goals {rows} {
    variable goal_ratio
    variable goal_mem_mb
    variable goal_growth
    set byn [dict create]
    foreach row $rows {
        if {[dict get $row meta kind] eq "chain"} { dict set byn [dict get $row meta nodes] $row }
    }
    set glines {}
    set big [expr {[dict size $byn] ? [tcl::mathfunc::max {*}[dict keys $byn]] : 0}]
    set bl [expr {$big ? "chain_[size_label $big]" : "chain"}]
    set r ""; set mb ""
    if {$big} {
        set r [dict get $byn $big ratio]
        if {![dict exists $byn $big wovel error]} { set mb [dict get $byn $big wovel peak_mb] }
    }
    set goalrows {}
    lappend glines [goal "wall(sta arnoldi) / wall(wovel) at $bl" $r >= $goal_ratio %.2f goalrows]
    lappend glines [goal "wovel peak memory at $bl (MB)" $mb <= $goal_mem_mb %.0f goalrows]
    set gr ""
    if {[dict exists $byn 10000] && [dict exists $byn 1000000]
            && ![dict exists $byn 10000 wovel error] && ![dict exists $byn 1000000 wovel error]} {
        set gr [expr {[dict get $byn 1000000 wovel wall_s] / max(0.01, [dict get $byn 10000 wovel wall_s])}]
    }
    lappend glines [goal "wovel wall growth chain_1e4 -> chain_1e6" $gr <= $goal_growth %.1f goalrows]
    if {$big != 1000000} { lappend glines "(the goals are stated at 1e6 nodes; this run's largest chain has $big)" }
    return [list $glines $goalrows]
}

# Every *D_NET of the routed gcd SPEF through read_net + reduce_and_write (automatic order), in
# this process. Checks: no written net has more nodes or elements than its input, and a net with
# a top-level output port (*P ... O, a load) is driven from its cell pin (*I ... O).
# Returns {lines LIST failures LIST}.
proc ::wovel::perfbench::gcd_run {spef dir} {
    file delete -force $dir
    file mkdir $dir
    ::wovel::load_kernel
    set names [::wovelkern::spef_nets $spef]
    set count [dict create reduced 0 kept 0]
    set ein 0; set eout 0; set nin 0; set nout 0; set warnings 0
    set failures {}
    set outport 0
    set t0 [clock milliseconds]
    set k 0
    foreach name $names {
        incr k
        if {[catch {
            set net [::wovel::read_net $spef -net $name]
            incr warnings [llength [dict get $net warnings]]
            set kinds [dict get $net pin_kinds]
            set dirs [dict get $net pin_directions]
            set loadport 0
            foreach kd $kinds d $dirs { if {$kd eq "*P" && $d eq "O"} { set loadport 1 } }
            if {$loadport} {
                incr outport
                set i [::wovel::driver_index $net]
                if {[lindex $kinds $i] ne "*I" || [lindex $dirs $i] ne "O"} {
                    lappend failures "net $name has an output port but is driven from [dict get $net driver]"
                }
            }
            set done [::wovel::reduce_and_write $net -out [file join $dir net$k.sp]]
            set rep [dict get $done report]
            ::wovel::free_net [dict get $done back]
            ::wovel::free_net $net
            dict incr count [dict get $rep status]
            set sz [dict get $rep sizes]
            incr ein [dict get $sz input_elements]
            incr eout [dict get $sz output_elements]
            incr nin [dict get $sz input_nodes]
            incr nout [dict get $sz output_nodes]
            if {[dict get $sz output_elements] > [dict get $sz input_elements] || [dict get $sz output_nodes] > [dict get $sz input_nodes]} {
                lappend failures "net $name grew: $sz"
            }
        } msg]} {
            lappend failures "net $name: [first_line $msg]"
        }
    }
    set ms [expr {[clock milliseconds] - $t0}]
    set lines [list \
        [format "%d nets in %.1f s: %d reduced, %d kept; nodes %d -> %d, elements %d -> %d; %d input warning(s)" \
            [llength $names] [expr {$ms / 1000.0}] [dict get $count reduced] [dict get $count kept] $nin $nout $ein $eout $warnings] \
        [format "%d nets drive a top-level output port: each is driven from its cell pin (*I ... O): %s" \
            $outport [expr {[llength [lsearch -all -glob $failures "*output port*"]] ? "FAIL" : "PASS"}]] \
        [format "no written net has more nodes or elements than its input: %s" \
            [expr {[llength [lsearch -all -glob $failures "*grew*"]] ? "FAIL" : "PASS"}]]]
    return [dict create lines $lines failures $failures]
}

# The line of a goal; a goal not met (or not measured) also adds its UNMET row to ROWSVAR.
proc ::wovel::perfbench::goal {what v op lim fmt rowsvar} {
    upvar 1 $rowsvar rows
    if {$v eq "" || ![string is double -strict $v]} {
        lappend rows [::wovel::unmet::row "bench: $what" bench "no measurement (the run failed)" "$op $lim"]
        return [format "%-50s measured %-10s limit %s %s  UNMET (no measurement)" $what - $op $lim]
    }
    set ok [expr "\$v $op \$lim"]
    if {!$ok} { lappend rows [::wovel::unmet::row "bench: $what" bench [format $fmt $v] "$op $lim"] }
    return [format "%-50s measured %-10s limit %s %s  %s" $what [format $fmt $v] $op $lim [expr {$ok ? "MET" : "UNMET"}]]
}
