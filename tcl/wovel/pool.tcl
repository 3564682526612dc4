# A thin worker pool of child processes: at most N commands run at once, each worker keeps its
# own working folder (ngspice reads .spiceinit from its cwd) and its own environment overrides.
# Only counts limit the pool: no command is ever killed for taking long.
namespace eval ::wovel::pool {
    variable seq 0
}

# Logical CPUs of this machine (1 when unknown).
proc ::wovel::pool::nproc {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    if {![catch {open /proc/cpuinfo r} ch]} {
        set n [regexp -all -line {^processor\s*:} [read $ch]]
        close $ch
        if {$n > 0} { return $n }
    }
    return 1
}

# Default worker count: WOVEL_WORKERS when set (make passes WORKERS through it), else half the
# machine, since others share it.
proc ::wovel::pool::default_workers {} {
    if {[info exists ::env(WOVEL_WORKERS)] && [string is integer -strict $::env(WOVEL_WORKERS)]
            && $::env(WOVEL_WORKERS) > 0} {
        return $::env(WOVEL_WORKERS)
    }
    expr {max(1, [nproc] / 2)}
}

# Run every command list of CMDLISTS (each a list: program and arguments), at most -workers at
# once. Options:
#   -workers N     concurrent processes (default nproc/2)
#   -dirs LIST     working folder of worker k (index k of LIST; default: the current folder)
#   -env SCRIPT    optional command prefix called as {*}SCRIPT K: returns a dict of environment
#                  variables set for worker K's children (e.g. HOME)
#   -progress CMD  optional command prefix called as {*}CMD DONE TOTAL RESULT after each command
#                  (RESULT as below, with `index`: the command's position in CMDLISTS)
# Children read /dev/null. Returns, in the order of CMDLISTS, one dict per command:
# {rc EXITCODE output TEXT worker K ms WALL_MS}, stdout and stderr merged. rc is -1 when the
# command could not be started (output holds the reason), -2 when a signal killed the child.
# Commands never raise from here: the caller decides what a failure means.
proc ::wovel::pool::run {cmds args} {
    set opt [::wovel::options [dict create -workers [default_workers] -dirs {} -env {} -progress {}] $args {WOVEL POOL USAGE}]
    set n [dict get $opt -workers]
    if {![string is integer -strict $n] || $n < 1} {
        return -code error "-workers must be a positive integer, got \"$n\""
    }
    variable seq
    set id [incr seq]
    upvar #0 ::wovel::pool::S$id S
    array set S [list cmds $cmds next 0 active 0 done 0 finished 0 \
                     dirs [dict get $opt -dirs] env [dict get $opt -env] progress [dict get $opt -progress]]
    set total [llength $cmds]
    for {set k 0} {$k < min($n, $total)} {incr k} {
        Launch $id $k
    }
    if {$S(active) > 0} { vwait ::wovel::pool::S${id}(done) }
    set out {}
    for {set i 0} {$i < $total} {incr i} { lappend out $S(res,$i) }
    unset S
    return $out
}

# Start the next pending command on worker K, if any.
proc ::wovel::pool::Launch {id k} {
    upvar #0 ::wovel::pool::S$id S
    while {$S(next) < [llength $S(cmds)]} {
        set i $S(next)
        incr S(next)
        set cmd [lindex $S(cmds) $i]
        set dir [lindex $S(dirs) $k]
        set envset {}
        if {[llength $S(env)]} { set envset [{*}$S(env) $k] }
        # cd and env are process-wide: set them only around the fork, then restore.
        set here [pwd]
        set saved {}
        dict for {var val} $envset {
            if {[info exists ::env($var)]} { dict set saved $var $::env($var) }
            set ::env($var) $val
        }
        set rc [catch {
            if {$dir ne ""} { cd $dir }
            open |[list {*}$cmd <@ [DevNull] 2>@1] r
        } ch]
        cd $here
        dict for {var val} $envset {
            if {[dict exists $saved $var]} { set ::env($var) [dict get $saved $var] } else { unset ::env($var) }
        }
        if {$rc} {
            set S(res,$i) [dict create rc -1 output "cannot start [lindex $cmd 0]: $ch" worker $k]
            continue
        }
        set S(buf,$i) ""
        set S(t0,$i) [clock milliseconds]
        fconfigure $ch -blocking 0 -translation auto
        fileevent $ch readable [list ::wovel::pool::Readable $id $k $i $ch]
        incr S(active)
        return
    }
}

proc ::wovel::pool::DevNull {} {
    variable devnull
    if {![info exists devnull]} { set devnull [open /dev/null r] }
    return $devnull
}

proc ::wovel::pool::Readable {id k i ch} {
    upvar #0 ::wovel::pool::S$id S
    append S(buf,$i) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set rc [lindex $code 2] }
            CHILDKILLED { set rc -2; append S(buf,$i) "\nkilled by [lindex $code 2]" }
            NONE        { set rc 0 }
            default     { set rc -1; append S(buf,$i) "\n$msg" }
        }
    }
    set S(res,$i) [dict create rc $rc output $S(buf,$i) worker $k \
                       ms [expr {[clock milliseconds] - $S(t0,$i)}] index $i]
    unset S(buf,$i) S(t0,$i)
    incr S(active) -1
    incr S(finished)
    if {[llength $S(progress)]} { {*}$S(progress) $S(finished) [llength $S(cmds)] $S(res,$i) }
    Launch $id $k
    if {$S(active) == 0} { set S(done) 1 }
}
