# OpenSTA step: per-sink wire delays of one SPEF net behind the family's inv_2, as the sign-off
# tool computes them. Each run is one `sta` process in its own run folder (one delay calculator
# per process: sta gave 0 ps wire delays after switching calculators in-process).
namespace eval ::wovel::sta {
    variable exe sta
    # Measured against transistor-level ngspice (inv_2 driver and receivers, ss, -40 C, 1.44 V) on
    # 4 nets x 3 input transitions x 2 families, 144 sink delays: dmp_ceff_two_pole mean |error|
    # 3.5 %, 2 outside max(10 %, 2 ps); dmp_ceff_elmore 4.0 %, 3 outside; arnoldi 10.7 %, 46
    # outside. two_pole was the closer of the dmp pair on 94 of 108 values on the three larger
    # nets (elmore wins on the 21 ps tree, inside the 2 ps floor). prima and ccs_ceff give
    # dmp_ceff_elmore's numbers exactly: the libraries are NLDM only.
    variable calculator dmp_ceff_two_pole
    variable script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sta wire_delays.tcl]
    variable top wovel_stage
}

proc ::wovel::sta::cell {family name} {
    set lib [dict get $::wovel::config::library $family]
    return [dict get $lib prefix]$name
}

proc ::wovel::sta::liberty {family} {
    if {$family ni $::wovel::config::families} {
        return -code error -errorcode {WOVEL STA} "unknown family '$family' (expected one of $::wovel::config::families)"
    }
    return [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]]
}

# Verilog escaped identifier where a name is not a plain one (SPEF names may carry / [ ] .).
proc ::wovel::sta::vid {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} { return $name }
    return "\\$name "
}

# "inst:pin" (SPEF form) -> {inst pin}
proc ::wovel::sta::split_pin {spec} {
    set i [string last : $spec]
    if {$i <= 0 || $i == [string length $spec] - 1} {
        return -code error -errorcode {WOVEL STA} "pin '$spec' is not inst:pin"
    }
    return [list [string range $spec 0 $i-1] [string range $spec $i+1 end]]
}

# Stage netlist: input port `in` -> driver inv_2 -> NET -> receiver inv_2 per sink -> out_K.
# On a bus (one SPEF net of several lines) QUIET names the other lines' driver pins: each is an
# inv_2 with its input tied to 1 (its line held at 0 V, as in the ngspice bench), so that every
# *CONN pin of the SPEF is a pin of the netlist. Returns the module name.
proc ::wovel::sta::write_verilog {path family net driver sinks {quiet {}}} {
    set inv [cell $family $::wovel::config::driver_cell]
    set rcv [cell $family [dict get $::wovel::config::sdc receiver]]
    lassign [split_pin $driver] dinst dpin
    if {$dpin ne "Y"} { return -code error -errorcode {WOVEL STA} "driver pin must be Y of $inv, got $driver" }
    set ports [list in]
    set outs {}
    set insts [list $dinst]
    for {set k 1} {$k <= [llength $sinks]} {incr k} { lappend outs out_$k }
    foreach s $sinks {
        lassign [split_pin $s] sinst spin
        if {$spin ne "A"} { return -code error -errorcode {WOVEL STA} "sink pin must be A of $rcv, got $s" }
        lappend insts $sinst
    }
    foreach q $quiet {
        lassign [split_pin $q] qinst qpin
        if {$qpin ne "Y"} { return -code error -errorcode {WOVEL STA} "quiet driver pin must be Y of $inv, got $q" }
        lappend insts $qinst
    }
    if {[llength [lsort -unique $insts]] != [llength $insts]} {
        return -code error -errorcode {WOVEL STA} "driver and sinks must be distinct instances: $insts"
    }
    if {$net in [concat $ports $outs]} {
        return -code error -errorcode {WOVEL STA} "net name '$net' collides with a port of the stage netlist"
    }
    variable top
    set v "// Written by wovel::sta::write_verilog.\n"
    append v "module $top ([join [concat $ports $outs] {, }]);\n"
    append v "  input in;\n"
    foreach o $outs { append v "  output $o;\n" }
    append v "  wire [vid $net];\n"
    append v "  $inv [vid $dinst] (.A(in), .Y([vid $net]));\n"
    foreach q $quiet {
        append v "  $inv [vid [lindex [split_pin $q] 0]] (.A(1'b1), .Y([vid $net]));\n"
    }
    foreach s $sinks o $outs {
        lassign [split_pin $s] sinst spin
        append v "  $rcv [vid $sinst] (.A([vid $net]), .Y($o));\n"
    }
    append v "endmodule\n"
    set f [open $path w]
    puts -nonewline $f $v
    close $f
    return $top
}

# The stage SDC: only the input ramp. No clock is needed for delays and slews on an unconstrained
# path, and no set_load: all load on the net comes from the SPEF and the receivers' Liberty pins.
# TRANSITION is in the Liberty time unit (ns) and Liberty convention (hdll derates it by 0.75).
proc ::wovel::sta::write_sdc {path transition} {
    if {![string is double -strict $transition] || $transition <= 0} {
        return -code error -errorcode {WOVEL STA} "input transition must be a positive number of ns, got '$transition'"
    }
    set f [open $path w]
    puts $f "# Written by wovel::sta::write_sdc; times in ns."
    puts $f "set_input_transition $transition \[get_ports in\]"
    close $f
}

proc ::wovel::sta::write_params {path params} {
    set f [open $path w]
    puts $f "# Written by wovel::sta; read by sta/wire_delays.tcl."
    puts $f [list return $params]
    close $f
}

# Writes the run folder and returns a job dict for run_jobs.
proc ::wovel::sta::prepare {args} {
    variable calculator
    set o [dict create -calculator $calculator -quiet {} -unmeasured {} -allow_partial 0]
    foreach {k v} $args {
        if {$k ni {-family -spef -net -driver -sinks -transition -rundir -calculator -quiet -unmeasured -allow_partial}} {
            return -code error -errorcode {WOVEL STA} "unknown option $k"
        }
        dict set o $k $v
    }
    foreach k {-family -spef -net -driver -sinks -transition -rundir} {
        if {![dict exists $o $k]} { return -code error -errorcode {WOVEL STA} "missing option $k" }
    }
    if {[llength [dict get $o -sinks]] == 0} { return -code error -errorcode {WOVEL STA} "no sinks" }
    set spef [file normalize [dict get $o -spef]]
    if {![file readable $spef]} { return -code error -errorcode {WOVEL STA} "SPEF not readable: $spef" }
    set lib [liberty [dict get $o -family]]
    set dir [file normalize [dict get $o -rundir]]
    file mkdir $dir
    set top [write_verilog [file join $dir stage.v] [dict get $o -family] [dict get $o -net] \
                 [dict get $o -driver] [concat [dict get $o -sinks] [dict get $o -unmeasured]] [dict get $o -quiet]]
    write_sdc [file join $dir stage.sdc] [dict get $o -transition]
    set stapins {}
    foreach s [dict get $o -sinks] { lappend stapins [join [split_pin $s] /] }
    write_params [file join $dir params.tcl] [dict create \
        liberty $lib verilog [file join $dir stage.v] top $top sdc [file join $dir stage.sdc] \
        spef $spef calculator [dict get $o -calculator] analysis [dict get $::wovel::config::sdc analysis] \
        driver [join [split_pin [dict get $o -driver]] /] sinks $stapins \
        allow_partial [dict get $o -allow_partial]]
    return [dict create rundir $dir spef $spef sinks [dict get $o -sinks] stapins $stapins]
}

# Runs prepared jobs with at most MAX sta processes at once; returns one result dict per job, in
# order. The first failed job raises its error after all started jobs have finished.
# Wall times of the last batch, in ms, are left in ::wovel::sta::last_ms.
proc ::wovel::sta::run_jobs {jobs {max 2}} {
    variable exe
    variable script
    variable out
    variable rc
    variable t0
    variable last_ms
    array unset out
    array unset rc
    array unset t0
    set n [llength $jobs]
    set next 0
    set running 0
    while {$next < $n || $running > 0} {
        while {$running < $max && $next < $n} {
            set dir [dict get [lindex $jobs $next] rundir]
            # sh sets the working folder so that sta's relative names resolve in the run folder
            # without changing this process's cwd.
            set ch [open |[list /bin/sh -c {cd "$1" && exec "$2" -no_init -no_splash -exit "$3"} \
                               sh $dir $exe $script 2>@1] r]
            fconfigure $ch -blocking 0
            set out($next) ""
            set t0($next) [clock milliseconds]
            fileevent $ch readable [list ::wovel::sta::_read $ch $next]
            incr next
            incr running
        }
        vwait ::wovel::sta::event
        incr running -1
    }
    set results {}
    set last_ms {}
    set err ""
    for {set i 0} {$i < $n} {incr i} {
        lappend last_ms $t0($i)
        if {[catch {parse [lindex $jobs $i] $out($i) $rc($i)} r opts]} {
            if {$err eq ""} { set err [list $r $opts] }
            lappend results {}
        } else {
            lappend results $r
        }
    }
    if {$err ne ""} { return -options [lindex $err 1] [lindex $err 0] }
    return $results
}

proc ::wovel::sta::_read {ch i} {
    variable out
    variable rc
    variable t0
    append out($i) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc($i) 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc($i) [lindex $ec 2]
        } else {
            set rc($i) -1
            append out($i) "\nError: $msg\n"
        }
    }
    set t0($i) [expr {[clock milliseconds] - $t0($i)}]
    set ::wovel::sta::event $i
}

# sta output -> {SINK {rise s fall s slew_rise s slew_fall s} ...}, keys as the caller spelled them.
proc ::wovel::sta::parse {job out rc} {
    set dir [dict get $job rundir]
    set log [file join $dir sta.log]
    set f [open $log w]
    puts -nonewline $f $out
    close $f
    set bad {}
    foreach line [split $out \n] {
        if {[string match *Warning* $line] || [string match *Error* $line]} { lappend bad $line }
    }
    set why ""
    if {[llength $bad]} {
        set why "[llength $bad] warning/error line(s), first: [join [lrange $bad 0 2] { | }]"
    } elseif {$rc != 0} {
        set why "sta exited with status $rc: [string trim [join [lrange [split [string trim $out] \n] end-2 end] { | }]]"
    } elseif {![regexp -line {^wovel wire_delays done$} $out]} {
        set why "sta stopped before the end of the script"
    }
    set res [dict create]
    if {$why eq ""} {
        set got [dict create]
        foreach line [split $out \n] {
            if {[lindex $line 0] eq "wire" && [llength $line] == 10} {
                dict set got [lindex $line 1] [lrange $line 2 end]
            }
        }
        foreach s [dict get $job sinks] p [dict get $job stapins] {
            if {![dict exists $got $p]} { set why "no value for sink $s"; break }
            set d [dict create]
            foreach {k v} [dict get $got $p] {
                if {![string is double -strict $v]} { set why "bad $k '$v' for sink $s"; break }
                dict set d $k [expr {$v * 1e-9}]
            }
            dict set res $s $d
        }
    }
    if {$why ne ""} {
        return -code error -errorcode {WOVEL STA FAIL} \
            "sta run failed for SPEF [dict get $job spef]: $why (run folder $dir, log $log)"
    }
    return $res
}

# ::wovel::sta::wire_delays -family hd|hdll -spef PATH -net NAME -driver drv:Y -sinks {s1:A ...}
#     -transition NS -rundir DIR ?-calculator NAME? ?-quiet {drv2:Y ..}? ?-unmeasured {s2:A ..}?
#     ?-allow_partial 0|1?
# -quiet: a bus's other line drivers (inv_2 at rest); -unmeasured: receivers on the net whose
# wire delay is not asked (a quiet line's far end). -allow_partial 1 accepts sta's "partially
# annotated" net: only for a SPEF with *INDUC, which sta drops, cutting each line after its
# first resistor; the numbers are then what sta times, and the caller says so.
# -> dict {SINK {rise S fall S slew_rise S slew_fall S} ...} in seconds; rise/fall = sink transition.
proc ::wovel::sta::wire_delays {args} {
    return [lindex [run_jobs [list [prepare {*}$args]] 1] 0]
}

# Several runs (each an option list for wire_delays), at most MAX sta processes at once.
# Returns the result dicts in the order of RUNS.
proc ::wovel::sta::wire_delays_many {runs {max 2}} {
    set jobs {}
    foreach r $runs { lappend jobs [prepare {*}$r] }
    return [run_jobs $jobs $max]
}
