# Direct runs: the reference values the checks of a written library compare its tables with
# (check 2, and check 3's run at max_transition / max_capacitance). A deck of its own
# (decks/direct_edge.sp.tmpl) simulates the kit's cell at one point with each edge from its own DC
# operating point and writes the waveforms; this file finds the threshold crossings in them. It
# shares no deck text, no measurement and no unit conversion with the characterisation
# (tcl/wovel/char.tcl): a fault in how the characterisation builds its decks, measures or converts
# its values is not in the reference. What the two do share is the simulator setup that is not a
# measurement: the kit's cell netlist (::wovel::bench::cell_subckt), the corner's model include,
# the worker folders and the deck runner (cache, reruns, CPU seconds); the known answers of the
# case c-direct-runs (tests/direct.test) guard those against an independent deck.
#
# Conventions come from the caller as a units dict (::wovel::libcheck::units of the library under
# check): time_ns, cap_pf, derate and the threshold percentages. A point is {x y} in that
# library's units (index_1 input transition, index_2 load); every value comes back in them.
namespace eval ::wovel::direct {
    # The ramps start after lead_ns; the operating point is solved with each input at its
    # starting rail.
    variable lead_ns 0.2
    # First window after the ramps: window_min_ns + window_ramps x the ramp + window_ohm x the
    # load. The run itself decides whether that was enough (the output within settle_tol of its
    # rail at the stop); if not, the window grows window_grow times, at most `rounds` runs in all.
    variable window_min_ns 1.0
    variable window_ramps 2.0
    variable window_ohm 1e5
    variable window_grow 4.0
    # Time-step cap: window / steps_per_window at first; the output's threshold interval must
    # hold at least steps_per_edge caps, else the point runs again with twice that many.
    variable steps_per_window 4000.0
    variable steps_per_edge 40.0
    variable settle_tol 0.005
    # The input's threshold interval read from the waveform must be the one asked for (the ramp
    # is linear between breakpoints the simulator hits, so only a wrong deck misses it).
    variable ramp_tol 1e-3
    variable rounds 6
}

# run ITEMS UNITS ?-rundir DIR? ?-workers N? ?-ngspice PROGRAM? ?-progress WHAT?
# ITEMS: lists {FAMILY CELL ARC X Y}, ARC a dict with pin and side (the arc's pin and the levels
# of the other inputs), X and Y a point in the library's units. Returns, in the order of ITEMS,
# dicts x y cell_rise cell_fall rise_transition fall_transition (the library's time units)
# sense (the direction the simulated output moved: negative_unate when the rising input made it
# fall) rounds (runs the point took). All points share one pool. A point that cannot be measured
# is an error naming the cell, the arc and the point.
proc ::wovel::direct::run {items units args} {
    variable rounds
    set o [::wovel::options [dict create -rundir "" -workers [::wovel::pool::default_workers] -ngspice ngspice -progress ""] \
        $args {WOVEL DIRECT USAGE}]
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_direct_[pid]_[clock milliseconds]] }
    foreach k {time_ns cap_pf derate input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        if {![dict exists $units $k]} {
            return -code error -errorcode {WOVEL DIRECT USAGE} "units lack $k"
        }
    }
    set jobs [lmap it $items {FirstJob {*}$it $units}]
    set done [dict create]
    set pending [lsearch -all $jobs *]
    for {set round 1} {[llength $pending] && $round <= $rounds} {incr round} {
        set run [::wovel::runner::run [lmap i $pending {lindex $jobs $i}] -deck ::wovel::direct::DeckText \
            -read ::wovel::direct::ReadRun -rundir $rundir -workers [dict get $o -workers] -label direct \
            -progress [expr {$round == 1 ? [dict get $o -progress] : ""}] -ngspice [dict get $o -ngspice]]
        set again {}
        foreach i $pending r [dict get $run results] {
            if {[dict get $r status] eq "ok"} {
                dict set done $i [dict merge [dict remove $r status] [dict create rounds $round]]
                continue
            }
            set job [lindex $jobs $i]
            dict set job window [dict get $r window]
            dict set job tmax [dict get $r tmax]
            dict set job why [dict get $r why]
            dict set job tag "[dict get $job base]_r[expr {$round + 1}]"
            lset jobs $i $job
            lappend again $i
        }
        set pending $again
    }
    if {[llength $pending]} {
        set msgs [lmap i $pending {
            set j [lindex $jobs $i]
            string cat "[Where $j]: after $rounds runs: " [dict get $j why]
        }]
        return -code error -errorcode {WOVEL DIRECT FAILED} "[llength $msgs] direct run(s) failed:\n[join $msgs \n]"
    }
    return [lmap i [lsearch -all $jobs *] {dict get $done $i}]
}

proc ::wovel::direct::Num {x} { format %.9g $x }

# The first run of a point: its window and cap from the ramp and the load alone.
proc ::wovel::direct::FirstJob {family cell arc x y units} {
    variable window_min_ns
    variable window_ramps
    variable window_ohm
    set ramp [Ramp $x $units]
    set load [expr {$y * [dict get $units cap_pf] * 1e-12}]
    set window [expr {$window_min_ns * 1e-9 + $window_ramps * $ramp + $window_ohm * $load}]
    set base [::wovel::bench::SafeName "direct_${family}_${cell}_[::wovel::arcs::arc_id $arc]_x[format %.6g $x]_y[format %.6g $y]"]
    dict create family $family cell $cell arc $arc x $x y $y units $units window $window \
        tmax [StepFor $ramp $window] base $base tag $base why ""
}

# The first cap of a run: its stop time / steps_per_window.
proc ::wovel::direct::StepFor {ramp window} {
    variable lead_ns
    variable steps_per_window
    expr {($lead_ns * 1e-9 + $ramp + $window) / $steps_per_window}
}

# Rail-to-rail time (s) of the linear ramp whose threshold interval is input transition X.
proc ::wovel::direct::Ramp {x units} {
    set span [expr {([dict get $units slew_upper_threshold_pct_rise] - [dict get $units slew_lower_threshold_pct_rise]) / 100.0}]
    expr {[SlewTime $x $units] / $span}
}

# Threshold interval (s) that a library value X stands for: X time units x the derate.
proc ::wovel::direct::SlewTime {x units} {
    expr {$x * [dict get $units time_ns] * 1e-9 * [dict get $units derate]}
}

proc ::wovel::direct::Where {job} {
    set full [::wovel::bench::cell_name [dict get $job family] [dict get $job cell]]
    set side [lmap {p v} [dict get $job arc side] {string cat $p = $v}]
    return "$full [dict get $job arc pin] ([expr {[llength $side] ? [join $side] : "no side input"}]) at input transition [format %.6g [dict get $job x]], load [format %.6g [dict get $job y]] (library units)"
}

# Deck text of a job (the runner's -deck command); INFO: data path, lead, ramp, slew, tmax.
proc ::wovel::direct::DeckText {job dir} {
    variable lead_ns
    set family [dict get $job family]
    set cell [dict get $job cell]
    set arc [dict get $job arc]
    set units [dict get $job units]
    set vdd [dict get $::wovel::config::corner vdd]
    lassign [::wovel::bench::SignalPins $family $cell] ins out
    set ramp [Ramp [dict get $job x] $units]
    set lead [expr {$lead_ns * 1e-9}]
    set tmax [dict get $job tmax]
    if {[dict exists $job tmax_scale]} { set tmax [expr {$tmax * [dict get $job tmax_scale]}] }
    set stop [expr {$lead + $ramp + [dict get $job window]}]
    set load [expr {[dict get $job y] * [dict get $units cap_pf] * 1e-12}]
    set lines {}
    foreach {k v0 v1} [list a 0 $vdd b $vdd 0] {
        lappend lines "V$k in$k 0 PWL(0 $v0 [Num $lead] $v0 [Num [expr {$lead + $ramp}]] $v1)"
        set map [dict create [dict get $arc pin] in$k $out o$k]
        dict for {p v} [dict get $arc side] { dict set map $p [expr {$v ? "vpwr" : "0"}] }
        lappend lines [::wovel::bench::CellInstanceMap X$k $family $cell $map] "C$k o$k 0 [Num $load]"
    }
    set data [file join [file normalize $dir] [::wovel::bench::SafeName [dict get $job tag]].dat]
    set models [file join [file normalize $dir] models_[lindex [dict get $::wovel::config::corner models] 1].spice]
    set map [list @TITLE@ "[Where $job]" @ARC@ "[dict get $arc pin]->$out" \
        @LEAD@ [Num $lead] @X@ [Num [dict get $job x]] @SLEW@ [Num [SlewTime [dict get $job x] $units]] \
        @SLEW_LO@ [dict get $units slew_lower_threshold_pct_rise] @SLEW_HI@ [dict get $units slew_upper_threshold_pct_rise] \
        @DERATE@ [dict get $units derate] @RAMP@ [Num $ramp] @LOAD@ [Num $load] \
        @WINDOW@ [Num [dict get $job window]] @MODEL_INCLUDE@ ".include \"$models\"" \
        @TEMP@ [dict get $::wovel::config::corner temperature] @CELL@ [::wovel::bench::cell_subckt $family $cell] \
        @VDD@ $vdd @INSTANCES@ [join $lines \n] @TMAX@ [Num $tmax] @TSTOP@ [Num $stop] @DATA@ $data]
    set text [string map $map [::wovel::deck_template direct_edge.sp.tmpl]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        return -code error -errorcode {WOVEL DIRECT TEMPLATE} "deck template placeholder $left not filled"
    }
    return [list $text [dict create data $data tmax $tmax]]
}

# Times (s) and directions where column COL of the flat row list DATA (NCOL numbers a row, time
# first) crosses LEVEL, linear between time points: list of {t rise|fall}.
proc ::wovel::direct::Crossings {data ncol col level} {
    set out {}
    set tp [lindex $data 0]
    set vp [lindex $data $col]
    set n [llength $data]
    for {set b $ncol} {$b < $n} {incr b $ncol} {
        set t [lindex $data $b]
        set v [lindex $data [expr {$b + $col}]]
        if {($vp < $level) != ($v < $level)} {
            lappend out [list [expr {$tp + ($level - $vp) / ($v - $vp) * ($t - $tp)}] [expr {$v > $vp ? "rise" : "fall"}]]
        }
        set tp $t
        set vp $v
    }
    return $out
}

# The one crossing of a level by a column: its time, or an error text (none, or several: a
# glitch or ringing through the level).
proc ::wovel::direct::OneCrossing {data col level what} {
    set c [Crossings $data 5 $col $level]
    if {[llength $c] != 1} {
        return -code error "$what crosses [format %.4g $level] V [llength $c] times (once expected)"
    }
    lindex $c 0 0
}

# Result of a run (the runner's -read command): dict status ok with the values, or status again
# with the window and cap of the next run and why; an error when the run or the deck is wrong.
proc ::wovel::direct::ReadRun {job info deck output rc} {
    variable settle_tol
    variable ramp_tol
    variable steps_per_edge
    variable window_grow
    set where "[Where $job] (deck $deck)"
    lassign [::wovel::bench::ngspice_values $output $rc] errs
    if {[llength $errs]} { return -code error -errorcode {WOVEL DIRECT FAILED} "$where: [join $errs {; }]" }
    set path [dict get $info data]
    if {![file readable $path]} { return -code error -errorcode {WOVEL DIRECT FAILED} "$where: no waveform file $path" }
    set text [::wovel::read_file $path]
    set nl [string first \n $text]
    set head [regexp -all -inline {\S+} [string range $text 0 $nl]]
    if {$head ne {time v(ina) v(oa) v(inb) v(ob)}} {
        return -code error -errorcode {WOVEL DIRECT FAILED} "$where: waveform file columns \"$head\""
    }
    set data [regexp -all -inline {\S+} [string range $text $nl end]]
    if {[llength $data] % 5 || [llength $data] < 50} {
        return -code error -errorcode {WOVEL DIRECT FAILED} "$where: waveform file of [llength $data] numbers"
    }
    set units [dict get $job units]
    set vdd [dict get $::wovel::config::corner vdd]
    set tmax [dict get $info tmax]
    set res [dict create status ok x [dict get $job x] y [dict get $job y]]
    set need_window 0.0
    set need_tmax Inf
    set why {}
    set edges {}
    foreach {inst icol ocol inedge} {a 1 2 rise b 3 4 fall} {
        if {[catch {
            set pct [expr {$vdd / 100.0}]
            set tin [OneCrossing $data $icol [expr {$pct * [dict get $units input_threshold_pct_$inedge]}] "input $inst"]
            set s0 [OneCrossing $data $icol [expr {$pct * [dict get $units slew_lower_threshold_pct_$inedge]}] "input $inst"]
            set s1 [OneCrossing $data $icol [expr {$pct * [dict get $units slew_upper_threshold_pct_$inedge]}] "input $inst"]
        } msg]} {
            return -code error -errorcode {WOVEL DIRECT FAILED} "$where: $msg"
        }
        set want [SlewTime [dict get $job x] $units]
        if {abs(abs($s1 - $s0) / $want - 1.0) > $ramp_tol} {
            return -code error -errorcode {WOVEL DIRECT FAILED} \
                "$where: input $inst spends [Num [expr {abs($s1 - $s0)}]] s between its slew thresholds, [Num $want] s asked"
        }
        set v0 [lindex $data $ocol]
        set v1 [lindex $data end-[expr {4 - $ocol}]]
        if {abs($v1 - $v0) < 0.5 * $vdd} {
            set need_window [expr {max($need_window, $window_grow * [dict get $job window])}]
            lappend why "output $inst moved [Num [expr {$v1 - $v0}]] V by the stop"
            continue
        }
        set oe [expr {$v1 > $v0 ? "rise" : "fall"}]
        set rail [expr {$oe eq "rise" ? $vdd : 0.0}]
        if {abs($v1 - $rail) > $settle_tol * $vdd} {
            set need_window [expr {max($need_window, $window_grow * [dict get $job window])}]
            lappend why "output $inst at [Num $v1] V at the stop, not within [expr {100 * $settle_tol}] % of its rail"
            continue
        }
        if {[catch {
            set tout [OneCrossing $data $ocol [expr {$pct * [dict get $units output_threshold_pct_$oe]}] "output $inst"]
            set o0 [OneCrossing $data $ocol [expr {$pct * [dict get $units slew_lower_threshold_pct_$oe]}] "output $inst"]
            set o1 [OneCrossing $data $ocol [expr {$pct * [dict get $units slew_upper_threshold_pct_$oe]}] "output $inst"]
        } msg]} {
            return -code error -errorcode {WOVEL DIRECT FAILED} "$where: $msg"
        }
        set edge [expr {abs($o1 - $o0)}]
        if {$tmax > $edge / $steps_per_edge} {
            set need_tmax [expr {min($need_tmax, $edge / (2.0 * $steps_per_edge))}]
            lappend why "output $inst's threshold interval [Num $edge] s holds fewer than $steps_per_edge time-step caps of [Num $tmax] s"
        }
        set tu [expr {[dict get $units time_ns] * 1e-9}]
        dict set res cell_$oe [expr {($tout - $tin) / $tu}]
        dict set res ${oe}_transition [expr {$edge / [dict get $units derate] / $tu}]
        lappend edges $inedge $oe
    }
    if {[llength $why]} {
        # A longer window keeps the steps per window; a finer cap is the edge's.
        set window [expr {$need_window > 0 ? $need_window : [dict get $job window]}]
        set step [expr {$need_tmax < Inf ? $need_tmax : [StepFor [Ramp [dict get $job x] $units] $window]}]
        return [dict create status again why [join $why {; }] window $window tmax $step]
    }
    if {[dict get $edges rise] eq [dict get $edges fall]} {
        return -code error -errorcode {WOVEL DIRECT FAILED} \
            "$where: the output makes a [dict get $edges rise] edge on both input edges"
    }
    dict set res sense [expr {[dict get $edges rise] eq "rise" ? "positive_unate" : "negative_unate"}]
    return $res
}
