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
    # Per job of the last run_jobs batch: the driver timing sta used (see run_jobs).
    variable last_drivers {}
    variable last_driver {}
    variable lib_cells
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

# --- driver cells and arcs (Liberty) -------------------------------------------------------------
# Pins of a cell as the family's Liberty declares them: {name FULL inputs {A B} output X function F},
# from the Liberty cell reader (cached per process), before any sta run, so that an unknown
# cell or pin is refused with its name rather than as sta's link error.
proc ::wovel::sta::lib_cell {family name} {
    set full [cell $family $name]
    set cells [::wovel::liberty::family_cells $family [list $full]]
    if {![dict exists $cells $full]} {
        return -code error -errorcode {WOVEL STA CELL} \
            "cell '$name' ($full) is not in the $family Liberty [liberty $family]"
    }
    set ins {}
    set outs {}
    set func ""
    dict for {pn pd} [dict get $cells $full pins] {
        if {![dict exists $pd direction]} continue
        switch -- [dict get $pd direction] {
            input { lappend ins $pn }
            output {
                lappend outs $pn
                if {[dict exists $pd function]} { set func [dict get $pd function] }
            }
        }
    }
    if {[llength $outs] != 1 || [llength $ins] == 0} {
        return -code error -errorcode {WOVEL STA CELL} \
            "cell '$name' ($full): expected inputs and one output pin, Liberty has inputs {$ins} outputs {$outs}"
    }
    return [dict create name $full inputs $ins output [lindex $outs 0] function $func]
}

# Value (0|1) of a Liberty Boolean expression (function, when) for VALUES (pin -> 0|1), by the
# project's one Liberty expression parser (::wovel::arcs).
proc ::wovel::sta::lib_eval {text values} {
    if {[catch {::wovel::arcs::eval_expr [::wovel::arcs::parse_expr $text] $values} v]} {
        return -code error -errorcode {WOVEL STA ARC} "cannot evaluate Liberty expression '$text': $v"
    }
    return $v
}

# The arc of a one-input cell: its pin to its output, sense from the Liberty function.
proc ::wovel::sta::default_arc {family name} {
    set c [lib_cell $family $name]
    if {[llength [dict get $c inputs]] != 1} {
        return -code error -errorcode {WOVEL STA ARC} \
            "driver [dict get $c name] has inputs [join [dict get $c inputs] {, }]: give its arc (-arc)"
    }
    set pin [lindex [dict get $c inputs] 0]
    set f0 [lib_eval [dict get $c function] [dict create $pin 0]]
    set f1 [lib_eval [dict get $c function] [dict create $pin 1]]
    if {$f0 == $f1} {
        return -code error -errorcode {WOVEL STA ARC} "driver [dict get $c name]: output does not depend on $pin"
    }
    set sense [expr {$f1 ? "positive_unate" : "negative_unate"}]
    return [dict create pin $pin out [dict get $c output] sense $sense side {} when "" pin_sense $sense]
}

# Checks ARC against the Liberty pins of the cell and returns it. The sense is not taken from the
# Liberty here: sta's timing of the stage is checked against it after the run (parse).
proc ::wovel::sta::check_arc {family name arc} {
    set c [lib_cell $family $name]
    ::wovel::arcs::check_arc $arc [dict get $c inputs] [dict get $c output] [dict get $c name] {WOVEL STA ARC}
}


# The default stage driver: the configured inv_2, A -> Y inverting (no Liberty read needed).
proc ::wovel::sta::inv_arc {} {
    return [dict create pin A out Y sense negative_unate side {} when "" pin_sense negative_unate]
}

# Stage netlist: input port `in` -> driver -> NET -> receiver inv_2 per sink -> out_K.
# The driver is CELL (default the configured inv_2) with ARC: its input `pin` on `in`, each side
# input tied to 1'b0/1'b1 (sta propagates these constants: see sta/wire_delays.tcl), its output
# `out` on NET. DRIVER is the SPEF's driver pin inst:pin; its pin must be Y (the generator's name)
# or the cell's output (prepare writes a SPEF copy when they differ).
# On a bus (one SPEF net of several lines) QUIET names the other lines' driver pins: each is an
# inv_2 with its input tied to 1 (its line held at 0 V, as in the ngspice bench), so that every
# *CONN pin of the SPEF is a pin of the netlist. Returns the module name.
proc ::wovel::sta::write_verilog {path family net driver sinks {quiet {}} {cellname ""} {arc ""}} {
    if {$cellname eq ""} { set cellname $::wovel::config::driver_cell }
    if {$arc eq ""} { set arc [inv_arc] }
    set drvcell [cell $family $cellname]
    set inv [cell $family $::wovel::config::driver_cell]
    set rcv [cell $family [dict get $::wovel::config::sdc receiver]]
    lassign [split_pin $driver] dinst dpin
    if {$dpin ni [list Y [dict get $arc out]]} {
        return -code error -errorcode {WOVEL STA} "driver pin must be Y or [dict get $arc out] of $drvcell, got $driver"
    }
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
    set conn [list ".[dict get $arc pin](in)"]
    dict for {p v} [dict get $arc side] { lappend conn ".$p\(1'b$v)" }
    lappend conn ".[dict get $arc out]([vid $net])"
    variable top
    set v "// Written by wovel::sta::write_verilog.\n"
    append v "module $top ([join [concat $ports $outs] {, }]);\n"
    append v "  input in;\n"
    foreach o $outs { append v "  output $o;\n" }
    append v "  wire [vid $net];\n"
    append v "  $drvcell [vid $dinst] ([join $conn {, }]);\n"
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

# SPEF copy for a driver cell whose output is not the SPEF's driver pin name (the generator names
# it Y; buf_8, xor2_1, mux2_1, clkbuf_4 have X). Read as is, sta warns "Warning 1647/1652 ... pin
# drv:Y not found", calls the driver partially unannotated and times 0 ps wires; so the pin is
# renamed: every token INST:PIN (or *ID:PIN through the name map) becomes INST:NEWPIN, and a *D
# on the driver's *CONN line names CELL (sta does not check *D: a wrong cell there gave no
# warning). Returns 1 if it wrote DST, 0 if SRC needs no change.
proc ::wovel::sta::spef_driver_copy {src dst driver newpin cell} {
    lassign [split_pin $driver] dinst dpin
    set f [open $src r]
    set text [read $f]
    close $f
    set delim :
    regexp -line {^\*DELIMITER\s+(\S)} $text -> delim
    # Names of the driver instance: itself and its name-map indices.
    set refs [list $dinst]
    set inmap 0
    foreach line [split $text \n] {
        if {[regexp {^\*NAME_MAP\s*$} $line]} { set inmap 1; continue }
        if {!$inmap} continue
        if {[regexp {^\*(\d+)\s+(\S+)\s*$} $line -> id nm]} {
            if {$nm eq $dinst} { lappend refs *$id }
        } elseif {[string trim $line] ne "" && ![string match //* [string trim $line]]} {
            break
        }
    }
    set old {}
    set new {}
    foreach r $refs {
        lappend old "$r$delim$dpin"
        lappend new "$r$delim$newpin"
    }
    set out {}
    set changed 0
    set seen 0
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        set hit 0
        foreach t $toks {
            if {$t in $new && $dpin ne $newpin} {
                return -code error -errorcode {WOVEL STA} "SPEF $src already names pin $t: cannot rename $driver to it"
            }
            if {$t in $old} { set hit 1 }
        }
        if {$hit} {
            incr seen
            if {$dpin ne $newpin} {
                foreach o $old n $new {
                    set line [regsub -all "(^|\\s)[regsub -all {\W} $o {\\&}](?=\\s|$)" $line "\\1$n"]
                }
                set changed 1
            }
            if {[regexp {^\s*\*I\s} $line] && [regexp {\*D\s+(\S+)} $line -> dcell] && $dcell ne $cell} {
                regsub {\*D\s+\S+} $line "*D $cell" line
                set changed 1
            }
        }
        lappend out $line
    }
    if {!$seen} {
        return -code error -errorcode {WOVEL STA} "SPEF $src has no driver pin $driver"
    }
    if {!$changed} { return 0 }
    set f [open $dst w]
    puts -nonewline $f [join $out \n]
    close $f
    return 1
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
    set o [::wovel::options [dict create -family "" -spef "" -net "" -driver "" -sinks {} -transition "" -rundir "" \
        -calculator $calculator -quiet {} -unmeasured {} -allow_partial 0 -cell "" -arc ""] $args {WOVEL STA}]
    foreach k {-family -spef -net -driver -transition -rundir} {
        if {[dict get $o $k] eq ""} { return -code error -errorcode {WOVEL STA} "missing option $k" }
    }
    if {[llength [dict get $o -sinks]] == 0} { return -code error -errorcode {WOVEL STA} "no sinks" }
    set spef [file normalize [dict get $o -spef]]
    if {![file readable $spef]} { return -code error -errorcode {WOVEL STA} "SPEF not readable: $spef" }
    set family [dict get $o -family]
    set lib [liberty $family]
    # Driver cell and arc. Without -cell and -arc: the configured inv_2, A->Y, as before.
    set cellname [dict get $o -cell]
    if {$cellname eq ""} { set cellname $::wovel::config::driver_cell }
    set arc [dict get $o -arc]
    if {$arc eq "" && [dict get $o -cell] eq ""} {
        set arc [inv_arc]
    } elseif {$arc eq ""} {
        set arc [default_arc $family $cellname]
    } else {
        check_arc $family $cellname $arc
    }
    set dir [file normalize [dict get $o -rundir]]
    file mkdir $dir
    set top [write_verilog [file join $dir stage.v] $family [dict get $o -net] \
                 [dict get $o -driver] [concat [dict get $o -sinks] [dict get $o -unmeasured]] [dict get $o -quiet] \
                 $cellname $arc]
    write_sdc [file join $dir stage.sdc] [dict get $o -transition]
    # The SPEF sta reads: the caller's file, or a copy with the driver pin renamed to the cell's
    # output (stage.spef in the run folder).
    set readspef $spef
    lassign [split_pin [dict get $o -driver]] dinst dpin
    if {$dpin ne [dict get $arc out] || [dict get $o -cell] ne ""} {
        set copy [file join $dir stage.spef]
        file delete $copy
        if {[spef_driver_copy $spef $copy [dict get $o -driver] [dict get $arc out] [cell $family $cellname]]} {
            set readspef $copy
        }
    }
    set stapins {}
    foreach s [dict get $o -sinks] { lappend stapins [join [split_pin $s] /] }
    write_params [file join $dir params.tcl] [dict create \
        liberty $lib verilog [file join $dir stage.v] top $top sdc [file join $dir stage.sdc] \
        spef $readspef calculator [dict get $o -calculator] analysis [dict get $::wovel::config::sdc analysis] \
        driver $dinst/[dict get $arc out] driver_in $dinst/[dict get $arc pin] sinks $stapins \
        allow_partial [dict get $o -allow_partial]]
    return [dict create rundir $dir spef $spef sinks [dict get $o -sinks] stapins $stapins \
                cell [cell $family $cellname] arc $arc read_spef $readspef \
                custom [expr {[dict get $o -cell] ne "" || [dict get $o -arc] ne ""}]]
}

# Runs prepared jobs with at most MAX sta processes at once; returns one result dict per job, in
# order. The first failed job raises its error after all started jobs have finished.
# Wall times of the last batch, in ms, are left in ::wovel::sta::last_ms, and per job the driver
# timing sta used in ::wovel::sta::last_drivers: {pin drv/X cell NAME arc ARC sense S rise s
# fall s slew_rise s slew_fall s} (arrival at the driver output after the input port's 0 ns
# edge, i.e. the driver arc delay; rise/fall = the driver output's transition), {} for a failed job.
proc ::wovel::sta::run_jobs {jobs {max 2}} {
    variable exe
    variable script
    variable out
    variable rc
    variable t0
    variable last_ms
    variable last_driver
    variable last_drivers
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
    set last_drivers {}
    set err ""
    for {set i 0} {$i < $n} {incr i} {
        lappend last_ms $t0($i)
        if {[catch {parse [lindex $jobs $i] $out($i) $rc($i)} r opts]} {
            if {$err eq ""} { set err [list $r $opts] }
            lappend results {}
        } else {
            lappend results $r
        }
        lappend last_drivers $last_driver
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
# The driver line is checked against the job's arc (sta must time the asked sense: a rising `in`
# gives a rising driver output for positive_unate, a falling one for negative_unate, and nothing
# else) and kept in ::wovel::sta::last_drivers by run_jobs.
proc ::wovel::sta::parse {job out rc} {
    variable last_driver
    set last_driver {}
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
    set what "sta run failed for SPEF [dict get $job spef]"
    if {[dict exists $job custom] && [dict get $job custom]} {
        append what " (driver [dict get $job cell] arc [::wovel::bench::arc_text [dict get $job arc]])"
    }
    set code {WOVEL STA FAIL}
    if {$why eq ""} {
        set got [dict create]
        set drv ""
        foreach line [split $out \n] {
            if {[lindex $line 0] eq "wire" && [llength $line] == 10} {
                dict set got [lindex $line 1] [lrange $line 2 end]
            } elseif {[lindex $line 0] eq "drv" && [llength $line] == 14} {
                set drvpin [lindex $line 1]
                set drv [lrange $line 2 end]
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
        if {$why eq "" && $drv eq ""} { set why "no driver line" }
        if {$why eq ""} {
            # drv PIN in_rise EDGES in_fall EDGES rise NS fall NS slew_rise NS slew_fall NS
            set arc [dict get $job arc]
            set want [expr {[dict get $arc sense] eq "positive_unate" ? {rise fall} : {fall rise}}]
            set seen [list [dict get $drv in_rise] [dict get $drv in_fall]]
            if {$seen ne $want} {
                set code {WOVEL STA ARC}
                set what "sta did not time the asked arc of [dict get $job cell]"
                set why "arc [::wovel::bench::arc_text $arc]: a rising input gives [Edges [lindex $seen 0]] and a falling one [Edges [lindex $seen 1]] at $drvpin (expected [lindex $want 0] and [lindex $want 1])"
            } else {
                set last_driver [dict create pin $drvpin cell [dict get $job cell] arc $arc \
                    sense [dict get $arc sense]]
                foreach k {rise fall slew_rise slew_fall} {
                    set v [dict get $drv $k]
                    if {![string is double -strict $v]} { set why "bad driver $k '$v'"; break }
                    dict set last_driver $k [expr {$v * 1e-9}]
                }
            }
        }
    }
    if {$why ne ""} {
        return -code error -errorcode $code "$what: $why (run folder $dir, log $log)"
    }
    return $res
}

# "rise+fall" -> "a rising and a falling output", "none" -> "no output edge"
proc ::wovel::sta::Edges {e} {
    switch -- $e {
        rise { return "a rising output" }
        fall { return "a falling output" }
        none { return "no output edge" }
        default { return "both output edges" }
    }
}

# ::wovel::sta::wire_delays -family hd|hdll -spef PATH -net NAME -driver drv:Y -sinks {s1:A ...}
#     -transition NS -rundir DIR ?-calculator NAME? ?-quiet {drv2:Y ..}? ?-unmeasured {s2:A ..}?
#     ?-allow_partial 0|1? ?-cell NAME? ?-arc ARC?
# -cell: the driver cell of the family (short name, e.g. xor2_1; default inv_2). -arc: the arc it
# drives the net through, {pin A out X sense positive_unate|negative_unate side {B 0} when ..
# pin_sense ..} (side: every other input -> 0|1; `when`, if given, must hold for side; other keys
# are carried). A one-input cell's arc defaults from its Liberty function. The driver pin in the
# SPEF may be Y where the cell's output is X: sta then reads a copy, stage.spef in the run folder,
# with the pin renamed (and a *D updated). After the run the sense sta timed through the driver
# must be the arc's, or the call fails ({WOVEL STA ARC}).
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
