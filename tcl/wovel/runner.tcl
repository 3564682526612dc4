# The ngspice deck runner: one pool of batch runs, each deck cached in its run folder by its
# text, each log written as its run ends, CPU seconds by GNU time, progress lines, and the rerun
# of a deck that ngspice stopped with "Timestep too small". It knows nothing of what a deck
# measures: the caller gives the command that writes a job's deck text and the command that
# reads a run's output, so that two benches with nothing in common but this runner (the
# characterisation and the checks' direct runs) never share a measurement.
namespace eval ::wovel::runner {
    # Reruns of a deck ngspice stopped with "Timestep too small", each with a cap 0.9 times the
    # last: measured on the characterisation decks, 17 of 675 hdll decks and 46 of 675 hd decks
    # stopped so at a PWL corner or at the stop, with a last step of 5e-24 s; reltol, gmin,
    # rshunt, gear, chgtol, trtol and moving the stop by half a step did not help, a cap 5 %
    # smaller did.
    variable retries 2
    variable retry_scale 0.9
}

# run JOBS -deck CMD -read CMD ?-rundir DIR? ?-workers N? ?-label TEXT? ?-progress WHAT?
#     ?-ngspice PROGRAM?
# JOBS: dicts, each with a `tag` (its deck is DIR/decks/TAG.sp). {*}CMD(-deck) JOB DECKDIR
# returns {TEXT INFO}; {*}CMD(-read) JOB INFO DECK OUTPUT RC returns the job's result or raises
# an error that names what failed. A deck whose text equals the one in the run folder and whose
# log there reads without error is not simulated again. A run stopped with "Timestep too small"
# is run again with the job's `tmax_scale` set (0.9, 0.81, ...; the deck command applies it to
# its time-step cap) and its tag suffixed, at most `retries` times (a count). With -progress
# WHAT, a line on stderr about every 10 % of the runs. Returns dict results (per job, in order)
# cpu_s decks cached; any failure left raises one error naming each failed job.
proc ::wovel::runner::run {jobs args} {
    variable retries
    variable retry_scale
    set o [::wovel::options [dict create -deck "" -read "" -rundir "" -workers [::wovel::pool::default_workers] \
        -label ngspice -progress "" -ngspice ngspice -what "ngspice deck(s)"] $args {WOVEL RUNNER USAGE}]
    if {[dict get $o -deck] eq "" || [dict get $o -read] eq ""} {
        return -code error -errorcode {WOVEL RUNNER USAGE} "-deck and -read are required"
    }
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_run_[pid]_[clock milliseconds]] }
    set run [RunOnce $jobs $rundir $o [dict get $o -progress]]
    set results [dict get $run results]
    set meta [dict get $run meta]
    set cpu [dict get $run cpu_s]
    set errs [dict get $run errors]
    for {set round 1} {$round <= $retries && [llength $errs]} {incr round} {
        set again {}
        set idx {}
        set final {}
        set scale [format %.4g [expr {pow($retry_scale, $round)}]]
        foreach {i msg small} $errs {
            if {!$small} { lappend final $i $msg 0; continue }
            set job [lindex $jobs $i]
            dict set job tmax_scale $scale
            dict set job tag "[dict get $job tag]_cap[format %.0f [expr {100 * $scale}]]"
            lappend again $job
            lappend idx $i
        }
        if {[llength $again]} {
            set r2 [RunOnce $again $rundir $o ""]
            set cpu [expr {$cpu + [dict get $r2 cpu_s]}]
            foreach i $idx res [dict get $r2 results] m [dict get $r2 meta] {
                if {$res ne ""} { lset results $i $res }
                lset meta $i [dict merge $m [dict create cpu_s [expr {[dict get [lindex $meta $i] cpu_s] + [dict get $m cpu_s]}]]]
            }
            foreach {k msg small} [dict get $r2 errors] { lappend final [lindex $idx $k] $msg $small }
        }
        set errs $final
    }
    if {[llength $errs]} {
        set msgs [lmap {i msg small} $errs {set msg}]
        return -code error -errorcode {WOVEL RUNNER FAILED} \
            "[llength $msgs] of [llength $jobs] [dict get $o -what] failed (run folder [file normalize $rundir]):\n[join $msgs \n]"
    }
    return [dict create results $results meta $meta cpu_s $cpu decks [llength $jobs] cached [dict get $run cached]]
}

# One pass over JOBS: returns dict results (a result or "" per job) meta (per job: cached 0|1
# cpu_s run_ms) errors {INDEX MESSAGE TIMESTEP_TOO_SMALL ...} cpu_s cached.
proc ::wovel::runner::RunOnce {jobs rundir o progress} {
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set ddir [file join $rundir decks]
    set nw [expr {max(1, min([dict get $o -workers], [llength $jobs]))}]
    set wdirs [::wovel::bench::worker_dirs $rundir $nw]
    set reuse [::wovel::bench::ModelIncludeUnchanged $ddir]
    set cached [dict create]
    set known [dict create]
    set todo {}
    set cmds {}
    set info {}
    set i -1
    foreach job $jobs {
        incr i
        lassign [{*}[dict get $o -deck] $job $ddir] text jinfo
        set deck [file join $ddir [::wovel::bench::SafeName [dict get $job tag]].sp]
        set log [file rootname $deck].log
        lappend info [list $deck $jinfo]
        if {$reuse && [file exists $deck] && [file exists $log] && [::wovel::read_file $deck] eq $text} {
            set out [::wovel::read_file $log]
            if {![catch {{*}[dict get $o -read] $job $jinfo $deck $out 0} r]} {
                dict set cached $i [list $r [::wovel::bench::CpuSeconds $out]]
                continue
            }
            # ngspice is deterministic: a deck that stopped with "Timestep too small" before goes
            # straight to the rerun.
            if {[regexp -line {Timestep too small} $out]} {
                dict set known $i [list "$deck: ngspice stopped with Timestep too small (log of an earlier run)" [::wovel::bench::CpuSeconds $out]]
                continue
            }
        }
        file delete $log
        ::wovel::write_file $deck $text
        lappend todo $i
        lappend cmds [list {*}[::wovel::bench::TimedCommand] [dict get $o -ngspice] -b $deck]
    }
    variable state [dict create logs [lmap i $todo {string cat [file rootname [lindex $info $i 0]] .log}] \
        total [llength $cmds] every [expr {max(1, [llength $cmds] / 10)}] t0 [clock milliseconds] \
        progress $progress label [dict get $o -label]]
    if {$progress ne "" && [llength $cmds]} {
        puts stderr "[dict get $o -label]: $progress: [llength $jobs] decks, [dict size $cached] found done, [llength $cmds] to run on $nw worker(s)"
    }
    set runs [::wovel::pool::run $cmds -workers $nw -dirs $wdirs \
        -env [list ::wovel::bench::WorkerEnv $wdirs] -progress ::wovel::runner::Progress]
    set ran [dict create]
    foreach i $todo r $runs { dict set ran $i $r }
    set results {}
    set meta {}
    set errs {}
    set cpu 0.0
    set i -1
    foreach job $jobs {
        incr i
        if {[dict exists $cached $i]} {
            lassign [dict get $cached $i] r c
            lappend results $r
            lappend meta [dict create cached 1 cpu_s $c run_ms 0]
            set cpu [expr {$cpu + $c}]
            continue
        }
        if {[dict exists $known $i]} {
            lassign [dict get $known $i] msg c
            lappend errs $i $msg 1
            lappend results {}
            lappend meta [dict create cached 1 cpu_s $c run_ms 0]
            set cpu [expr {$cpu + $c}]
            continue
        }
        set r [dict get $ran $i]
        lassign [lindex $info $i] deck jinfo
        set c [::wovel::bench::CpuSeconds [dict get $r output]]
        lappend meta [dict create cached 0 cpu_s $c run_ms [expr {[dict exists $r ms] ? [dict get $r ms] : 0}]]
        set cpu [expr {$cpu + $c}]
        if {[catch {{*}[dict get $o -read] $job $jinfo $deck [dict get $r output] [dict get $r rc]} res]} {
            lappend errs $i $res [regexp -line {Timestep too small} [dict get $r output]]
            lappend results {}
        } else {
            lappend results $res
        }
    }
    return [dict create results $results meta $meta errors $errs cpu_s $cpu cached [dict size $cached]]
}

# After each run: its log written beside its deck (a pass stopped half-way keeps what it
# finished); with a progress label, a line about every 10 % of the runs.
proc ::wovel::runner::Progress {done total res} {
    variable state
    ::wovel::write_file [lindex [dict get $state logs] [dict get $res index]] [dict get $res output]
    if {[dict get $state progress] eq ""} return
    if {$done % [dict get $state every] && $done != $total} return
    puts stderr [format "%s: %s: %d/%d decks, %.0f s" [dict get $state label] [dict get $state progress] $done $total \
        [expr {([clock milliseconds] - [dict get $state t0]) / 1e3}]]
}
