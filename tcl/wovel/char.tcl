# Driver characterisation (issue 8): the nine cells of a library simulated at transistor level
# at the lowest-voltage corner both libraries ship, written as a Liberty library. Every number in
# a written table comes from the project's own ngspice runs (decks/char_arc.sp.tmpl); the shipped
# Liberty gives only the conventions (header, units, thresholds, derate, operating conditions)
# and the range of input transitions the grid must span.
#
# Flow per cell: arcs from the DC truth table (::wovel::arcs), a probe of each arc's drive (two
# loads at one input transition: output transition against load, per edge), the load grid from
# the weakest edge (the largest load is where that edge's output transition reaches the largest
# input transition of the grid), then one deck per arc and input transition holding one instance
# per load. Pin capacitances come from the charge the arc's pin draws over its edge.
namespace eval ::wovel::char {
    # Probe: input transition (ns), the two loads (pF) and the settle (ns) allowed per edge.
    variable probe_transition 0.1
    variable probe_loads {0.002 0.03}
    variable probe_settle 100.0
    # Settle of a grid deck: max(settle_min_ns, settle_factor x the largest output transition
    # the probe predicts for its loads); the run checks every edge ended within 1 % of a rail.
    variable settle_min_ns 2.0
    variable settle_factor 6.0
    variable settle_tol 0.01
    variable lead_ns 0.1
    # Loads per deck: the settle of a deck is set by its largest load, so a transition's loads go
    # into decks of this many neighbours (log-spaced loads: the small ones settle much sooner).
    variable loads_per_deck 3
    # Smallest load of the grid (pF): half a femtofarad, an unloaded output.
    variable load_min 0.0005
    # Grid points per axis.
    variable grid_n 9
    # Input transitions are spaced evenly in log(t + trans_offset) ns, not in log t: delay and
    # transition curve against the input transition at the top of the range, and with plain log
    # spacing (2.3 -> 5 ns as the last interval) bilinear interpolation missed the direct runs
    # at 3.39 ns by up to 7.9 % (check 2; cell_fall of hd inv_2, 9 x 5 grid; 6.9 % at 3.91 ns with
    # this spacing).
    variable trans_offset 0.1
    # Attributes of the shipped header a written library repeats: conventions, not table values.
    variable header_keys {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        capacitive_load_unit nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
        default_max_transition default_operating_conditions
    }
    variable probes [dict create]
}

# --------------------------------------------------------------------------------------------
# Corner

# The lowest-voltage corner both libraries ship, from the kit's Liberty file names
# (<prefix><process>_<temp>C_<v>v<frac>.lib[.gz]): dict name process temperature vdd. The
# product's configured corner must be that one.
proc ::wovel::char::find_corner {} {
    set sets {}
    foreach fam $::wovel::config::families {
        set lib [::wovel::config::pdk_path [dict get $::wovel::config::library $fam liberty]]
        set prefix [dict get $::wovel::config::library $fam prefix]
        set names {}
        foreach f [glob -nocomplain -directory [file dirname $lib] -tails ${prefix}*.lib ${prefix}*.lib.gz] {
            if {[regexp "^[string map {. \\.} $prefix](\[a-z\]+)_(n?\[0-9\]+)C_(\[0-9\]+)v(\[0-9\]+)\\.lib(\\.gz)?\$" $f -> pr t vi vf]} {
                lappend names [list ${pr}_${t}C_${vi}v$vf $pr [string map {n -} $t] [expr "$vi.$vf"]]
            }
        }
        lappend sets $names
    }
    set common {}
    foreach c [lindex $sets 0] {
        set ok 1
        foreach other [lrange $sets 1 end] {
            if {[lsearch -exact -index 0 $other [lindex $c 0]] < 0} { set ok 0 }
        }
        if {$ok} { lappend common $c }
    }
    if {![llength $common]} {
        return -code error -errorcode {WOVEL CHAR CORNER} "the libraries ship no common corner"
    }
    set c [lindex [lsort -real -index 3 $common] 0]
    return [dict create name [lindex $c 0] process [lindex $c 1] temperature [lindex $c 2] vdd [lindex $c 3]]
}

proc ::wovel::char::CheckCorner {} {
    set c [find_corner]
    set cfg $::wovel::config::corner
    if {[dict get $c name] ne [dict get $cfg name] || abs([dict get $c vdd] - [dict get $cfg vdd]) > 1e-9
            || [dict get $c temperature] != [dict get $cfg temperature]} {
        return -code error -errorcode {WOVEL CHAR CORNER} \
            "the lowest-voltage corner both libraries ship is [dict get $c name], the configured corner [dict get $cfg name]"
    }
    return $c
}

# --------------------------------------------------------------------------------------------
# Decks

proc ::wovel::char::Num {x} { format %.9g $x }

# Ramp 0-100 % (s) of Liberty transition T_NS in FAMILY, and the header.
proc ::wovel::char::Ramp {family t_ns} {
    set h [::wovel::bench::Header $family]
    set span [expr {([dict get $h slew_upper_threshold_pct_rise] - [dict get $h slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$t_ns * 1e-9 * [dict get $h slew_derate_from_library] / $span}]
}

# A deck job: dict family cell arc transition (ns) loads (pF list) settle (ns) subckt (text or
# "" for the kit's) tag; tmax_scale when the runner reruns it. Returns {text measures} where
# measures lists {name k kind edge}: kind dly or slw (edge = the OUTPUT's edge), end or q (edge =
# the input's edge).
# Each load gets two instances, each edge from its own DC operating point: one whose input rises
# from 0 V, one whose input falls from the supply. A Liberty table value is the edge of a settled
# cell: an edge that follows another keeps charge on a cell's internal nodes (hd xor2_1 B with
# A = 1 at 5 ns / 0.5 fF: rise_transition 0.3555 ns after a rising edge and a 2 ns settle, 0.3276
# ns from the DC start; 0.4 % apart on cells without internal nodes).
proc ::wovel::char::DeckText {job dir} {
    variable lead_ns
    set family [dict get $job family]
    set cell [dict get $job cell]
    set arc [dict get $job arc]
    set h [::wovel::bench::Header $family]
    set vdd [dict get $::wovel::config::corner vdd]
    set name [::wovel::bench::cell_name $family $cell]
    set sub [dict get $job subckt]
    if {$sub eq ""} { set sub [::wovel::bench::cell_subckt $family $cell] }
    lassign [::wovel::bench::SignalPins $family $cell] ins out
    ::wovel::arcs::check_arc $arc $ins $out $name {WOVEL CHAR ARC}
    set ramp [Ramp $family [dict get $job transition]]
    set settle [expr {[dict get $job settle] * 1e-9}]
    # The stage bench's cap (bench.tcl: 10 ps against 2 ps moved delay and slew <= 0.033 %).
    set tmax [::wovel::bench::tmax_cap $ramp $settle]
    # A rerun deck (the runner's "Timestep too small" rule) runs with a smaller cap.
    if {[dict exists $job tmax_scale]} { set tmax [expr {$tmax * [dict get $job tmax_scale]}] }
    set e1 [expr {$lead_ns * 1e-9}]
    set end [expr {$e1 + $ramp + $settle}]
    set stop [expr {$end + 10 * $tmax}]
    set inv [expr {[dict get $arc sense] eq "negative_unate"}]
    set outedge(rise) [expr {$inv ? "fall" : "rise"}]
    set outedge(fall) [expr {$inv ? "rise" : "fall"}]
    set level(rise) [list 0 $vdd]
    set level(fall) [list $vdd 0]
    set lines {}
    set save {}
    set meas {}
    set mlist {}
    set k 0
    foreach c [dict get $job loads] {
        incr k
        foreach inedge {rise fall} {
            set s [string index $inedge 0]
            lassign $level($inedge) v0 v1
            set in in$s$k
            set o o$s$k
            lappend lines "* point $k, input $inedge from its DC level: load [Num $c] pF"
            lappend lines "V$s$k $in 0 PWL(0 $v0 [Num $e1] $v0 [Num [expr {$e1 + $ramp}]] $v1)"
            set map [dict create [dict get $arc pin] $in $out $o]
            dict for {p v} [dict get $arc side] { dict set map $p [expr {$v ? "vpwr" : "0"}] }
            lappend lines [::wovel::bench::CellInstanceMap X$s$k $family $cell $map]
            lappend lines "Cl$s$k $o 0 [Num [expr {$c * 1e-12}]]"
            lappend save v($in) v($o) i(V$s$k)
            set oe $outedge($inedge)
            set IN [string toupper $inedge]
            set OE [string toupper $oe]
            set vin [Num [expr {$vdd * [dict get $h input_threshold_pct_$inedge] / 100.0}]]
            set vout [Num [expr {$vdd * [dict get $h output_threshold_pct_$oe] / 100.0}]]
            set lo [Num [expr {$vdd * [dict get $h slew_lower_threshold_pct_$oe] / 100.0}]]
            set hi [Num [expr {$vdd * [dict get $h slew_upper_threshold_pct_$oe] / 100.0}]]
            if {$oe eq "rise"} { lassign [list $lo $hi] a b } else { lassign [list $hi $lo] a b }
            set td [Num $e1]
            lappend meas "meas tran dly_${k}_$oe TRIG v($in) VAL=$vin TD=$td $IN=1 TARG v($o) VAL=$vout TD=$td $OE=1" "print dly_${k}_$oe"
            lappend meas "meas tran slw_${k}_$oe TRIG v($o) VAL=$a TD=$td $OE=1 TARG v($o) VAL=$b TD=$td $OE=1" "print slw_${k}_$oe"
            lappend meas "meas tran end_${k}_$inedge FIND v($o) AT=[Num $end]" "print end_${k}_$inedge"
            lappend meas "meas tran q_${k}_$inedge INTEG i(V$s$k) FROM=$td TO=[Num $end]" "print q_${k}_$inedge"
            lappend mlist [list dly_${k}_$oe $k dly $oe] [list slw_${k}_$oe $k slw $oe] \
                [list end_${k}_$inedge $k end $inedge] [list q_${k}_$inedge $k q $inedge]
        }
    }
    set models [file join [file normalize $dir] models_[lindex [dict get $::wovel::config::corner models] 1].spice]
    set map [list @TITLE@ "[dict get $job tag] ($family $name, [dict get $job transition] ns)" \
        @ARC@ [::wovel::bench::arc_text $arc] \
        @LIBERTY@ [dict get $::wovel::config::library $family liberty] \
        @TRANSITION_NS@ [dict get $job transition] @DERATE@ [dict get $h slew_derate_from_library] \
        @RAMP@ [Num $ramp] @E1@ [Num $e1] @END@ [Num $end] \
        @TMAX_RULE@ "[::wovel::bench::tmax_rule], as the stage bench[expr {[dict exists $job tmax_scale] ? ", times [dict get $job tmax_scale] (a rerun)" : ""}]" \
        @MODEL_INCLUDE@ ".include \"$models\"" @TEMP@ [dict get $::wovel::config::corner temperature] \
        @CELL@ $sub @VDD@ $vdd @POINTS@ [join $lines \n] \
        @TMAX@ [Num $tmax] @TSTOP@ [Num $stop] @SAVE@ [join $save] @MEASURES@ [join $meas \n]]
    set text [string map $map [::wovel::deck_template char_arc.sp.tmpl]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        return -code error -errorcode {WOVEL CHAR TEMPLATE} "deck template placeholder $left not filled"
    }
    return [list $text $mlist]
}

# Results of one deck job from its ngspice output: list (per load) of dicts transition load
# cell_rise cell_fall rise_transition fall_transition (ns) q_rise q_fall (C) out_after_rise
# out_after_fall (V); or an error naming the cell, the arc and every failed point.
proc ::wovel::char::ReadDeck {job mlist deck output rc} {
    variable settle_tol
    set family [dict get $job family]
    set name [::wovel::bench::cell_name $family [dict get $job cell]]
    set where "$name arc [::wovel::bench::arc_text [dict get $job arc]], input transition [dict get $job transition] ns (deck $deck)"
    lassign [::wovel::bench::ngspice_values $output $rc] errs val
    set vdd [dict get $::wovel::config::corner vdd]
    set derate [dict get [::wovel::bench::Header $family] slew_derate_from_library]
    set loads [dict get $job loads]
    set res [dict create]
    if {![llength $errs]} {
        foreach m $mlist {
            lassign $m mname k kind edge
            set load [lindex $loads [expr {$k - 1}]]
            set pt "point (transition [dict get $job transition] ns, load [Num $load] pF)"
            if {![dict exists $val $mname]} {
                lappend errs "$pt: measurement $mname ($kind, $edge) failed"
                continue
            }
            set v [dict get $val $mname]
            switch -- $kind {
                dly {
                    if {$v <= 0} { lappend errs "$pt: cell_$edge $v s is not positive" }
                    dict set res $k cell_$edge [expr {$v * 1e9}]
                }
                slw {
                    if {$v <= 0} { lappend errs "$pt: ${edge}_transition $v s is not positive" }
                    dict set res $k ${edge}_transition [expr {$v * 1e9 / $derate}]
                }
                end {
                    if {min(abs($v), abs($v - $vdd)) > $settle_tol * $vdd} {
                        lappend errs "$pt: output at [Num $v] V at the end of the settle after the input's $edge edge: not within\
                            [format %g [expr {100 * $settle_tol}]] % of a rail (settle [dict get $job settle] ns)"
                    }
                    dict set res $k out_after_$edge $v
                }
                q { dict set res $k q_$edge [expr {abs($v)}] }
            }
        }
    }
    if {[llength $errs]} {
        return -code error -errorcode {WOVEL CHAR FAILED} "$where: [join $errs {; }]"
    }
    set out {}
    set k 0
    foreach c $loads {
        incr k
        lappend out [dict merge [dict create transition [dict get $job transition] load $c] [dict get $res $k]]
    }
    return $out
}

# Run deck jobs (see DeckText) through the one ngspice runner (cache in RUNDIR/decks, reruns of
# decks stopped by "Timestep too small"). Returns dict results (per job: list of point dicts)
# cpu_s decks cached; any failure raises one error naming each failed job's cell, arc and points.
proc ::wovel::char::RunJobs {jobs rundir workers {progress ""} {ngspice ngspice}} {
    ::wovel::runner::run $jobs -deck ::wovel::char::DeckText -read ::wovel::char::ReadDeck \
        -rundir $rundir -workers $workers -label characterize -progress $progress -ngspice $ngspice
}

# --------------------------------------------------------------------------------------------
# Probe and grids

# Probe of ARC: output transition against load per output edge, from two loads at one input
# transition. Returns dict rise {t0 T0 slope S} fall {...} (ns, ns/pF at the first probe load).
# Cached in the process per family, cell, arc and netlist.
proc ::wovel::char::probe {family cell arc subckt rundir workers {ngspice ngspice}} {
    return [lindex [probe_many [list [list $family $cell $arc $subckt]] $rundir $workers $ngspice] 0]
}

# Forget the per-process probe cache (the run folder's decks stay).
proc ::wovel::char::forget {} {
    variable probes
    set probes [dict create]
}

# Probes of several {family cell arc subckt} in one pool; list of probe dicts.
proc ::wovel::char::probe_many {items rundir workers {ngspice ngspice}} {
    variable probes
    variable probe_transition
    variable probe_loads
    variable probe_settle
    set jobs {}
    set keys {}
    foreach it $items {
        lassign $it family cell arc subckt
        set key [list $family $cell [::wovel::arcs::arc_id $arc] $subckt]
        lappend keys $key
        if {[dict exists $probes $key]} continue
        lappend jobs [dict create family $family cell $cell arc $arc transition $probe_transition \
            loads $probe_loads settle $probe_settle subckt $subckt \
            tag probe_${family}_${cell}_[::wovel::arcs::arc_id $arc][expr {$subckt eq "" ? "" : "_netlist[string range [Hash $subckt] 0 7]"}]]
    }
    if {[llength $jobs]} {
        set run [RunJobs $jobs [file join $rundir probe] $workers "" $ngspice]
        foreach job $jobs pts [dict get $run results] {
            set key [list [dict get $job family] [dict get $job cell] [::wovel::arcs::arc_id [dict get $job arc]] [dict get $job subckt]]
            lassign $pts a b
            set d [dict create]
            foreach e {rise fall} {
                set s [expr {([dict get $b ${e}_transition] - [dict get $a ${e}_transition]) / ([dict get $b load] - [dict get $a load])}]
                if {$s <= 0} {
                    return -code error -errorcode {WOVEL CHAR PROBE} \
                        "probe of [dict get $job cell] ([dict get $job family]) arc [::wovel::bench::arc_text [dict get $job arc]]: $e transition does not grow with load"
                }
                dict set d $e [dict create c0 [dict get $a load] t0 [dict get $a ${e}_transition] slope $s]
            }
            dict set probes $key $d
        }
    }
    return [lmap k $keys {dict get $probes $k}]
}

# Largest output transition (ns) the probe predicts at LOAD (pF), over both edges.
proc ::wovel::char::PredictedTransition {probe load} {
    set t 0.0
    foreach e {rise fall} {
        set p [dict get $probe $e]
        set t [expr {max($t, [dict get $p t0] + [dict get $p slope] * ($load - [dict get $p c0]))}]
    }
    return $t
}

# The grid's largest load (pF): where the weakest edge of any arc, as the arcs' PROBES predict
# it (each {rise {c0 t0 slope} fall {..}}), has an output transition of THI ns (the grid's
# largest input transition): the smallest such load over every arc and edge.
proc ::wovel::char::GridLoadMax {probes thi} {
    set cmax Inf
    foreach pr $probes {
        foreach e {rise fall} {
            set p [dict get $pr $e]
            set cmax [expr {min($cmax, [dict get $p c0] + ($thi - [dict get $p t0]) / [dict get $p slope])}]
        }
    }
    return $cmax
}

# The largest output transition (ns) of a cell's TABLES ({ARC {KIND rows}}), over every arc,
# both transition tables and every point.
proc ::wovel::char::LargestTransition {tables} {
    set t 0.0
    dict for {ak tb} $tables {
        foreach kind {rise_transition fall_transition} {
            foreach row [dict get $tb $kind] { foreach v $row { set t [expr {max($t, $v)}] } }
        }
    }
    return $t
}

proc ::wovel::char::Hash {text} {
    package require md5
    return [string tolower [md5::md5 -hex $text]]
}

# N values log-spaced from LO to HI, 4 significant digits.
proc ::wovel::char::LogSpace {lo hi n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$n == 1 ? $lo : exp(log($lo) + (log($hi) - log($lo)) * $i / ($n - 1.0))}]
        lappend out [format %.4g $v]
    }
    return $out
}

# N values from LO to HI spaced evenly in log(x + OFFSET), 4 significant digits: log-spaced
# well above OFFSET, closer to even spacing below it.
proc ::wovel::char::OffsetLogSpace {lo hi n offset} {
    set out {}
    foreach v [LogSpace [expr {$lo + $offset}] [expr {$hi + $offset}] $n] {
        lappend out [format %.4g [expr {max($lo, min($hi, $v - $offset))}]]
    }
    lset out 0 [format %.4g $lo]
    lset out end [format %.4g $hi]
    return $out
}

# The range of input transitions the grid spans: the shipped cell's index_1 range (ns).
proc ::wovel::char::ShippedTransitionRange {family cell} {
    set full [::wovel::bench::cell_name $family $cell]
    set c [dict get [::wovel::liberty::family_cells $family [list $full]] $full]
    set lo Inf
    set hi 0.0
    dict for {p pd} [dict get $c pins] {
        foreach g [dict get $pd timing] {
            dict for {kind t} [dict get $g tables] {
                if {![dict exists $t index_1]} continue
                set lo [expr {min($lo, [lindex [dict get $t index_1] 0])}]
                set hi [expr {max($hi, [lindex [dict get $t index_1] end])}]
            }
        }
    }
    if {$hi <= 0} {
        return -code error -errorcode {WOVEL CHAR GRID} "$full: the shipped Liberty has no table to take the transition range from"
    }
    return [list $lo $hi]
}

# --------------------------------------------------------------------------------------------
# Runs at any points (the characterisation and the direct runs of the checks)

# run_points FAMILY CELL ARC POINTS ?-subckt TEXT? ?-rundir DIR? ?-workers N? ?-progress WHAT?
#     ?-ngspice PROGRAM?
# POINTS: {transition_ns load_pf} pairs. Returns, in order, dicts transition load cell_rise
# cell_fall rise_transition fall_transition (ns; cell_<edge> is the delay to the OUTPUT's edge)
# q_rise q_fall (C drawn by the pin over its rising / falling input edge) out_after_rise
# out_after_fall (V). Without -subckt the cell is the kit's. Settles come from the arc's probe.
proc ::wovel::char::run_points {family cell arc points args} {
    set o [dict merge [dict create -subckt "" -rundir "" -workers [::wovel::pool::default_workers] -progress "" -ngspice ngspice] $args]
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_char_[pid]_[clock milliseconds]] }
    set pr [probe $family $cell $arc [dict get $o -subckt] $rundir [dict get $o -workers] [dict get $o -ngspice]]
    set groups [dict create]
    foreach p $points { dict lappend groups [lindex $p 0] [lindex $p 1] }
    set jobs {}
    dict for {t loads} $groups {
        foreach chunk [LoadChunks [lsort -unique -real $loads]] {
            lappend jobs [PointJob $family $cell $arc $t $chunk [dict get $o -subckt] $pr pts]
        }
    }
    set run [RunJobs $jobs $rundir [dict get $o -workers] [dict get $o -progress] [dict get $o -ngspice]]
    set by [dict create]
    foreach job $jobs res [dict get $run results] {
        foreach r $res { dict set by [list [dict get $r transition] [dict get $r load]] $r }
    }
    return [lmap p $points {dict get $by [list [lindex $p 0] [lindex $p 1]]}]
}

# LOADS (ascending) in runs of loads_per_deck neighbours.
proc ::wovel::char::LoadChunks {loads} {
    variable loads_per_deck
    set out {}
    for {set i 0} {$i < [llength $loads]} {incr i $loads_per_deck} {
        lappend out [lrange $loads $i [expr {$i + $loads_per_deck - 1}]]
    }
    return $out
}

# A deck job for ARC at transition T over LOADS, its settle from the probe.
proc ::wovel::char::PointJob {family cell arc t loads subckt probe what} {
    variable settle_min_ns
    variable settle_factor
    set cmax [tcl::mathfunc::max {*}$loads]
    set settle [format %.3g [expr {max($settle_min_ns, $settle_factor * [PredictedTransition $probe $cmax])}]]
    set tag ${what}_${family}_${cell}_[::wovel::arcs::arc_id $arc]_t$t
    if {$subckt ne ""} { append tag _netlist[string range [Hash $subckt] 0 7] }
    append tag _c[lindex $loads 0]
    return [dict create family $family cell $cell arc $arc transition $t loads $loads settle $settle \
        subckt $subckt tag $tag]
}

# --------------------------------------------------------------------------------------------
# Characterisation

# characterize_cells FAMILY CELLS ?-grid N? ?-rundir DIR? ?-workers N? ?-subckt {CELL TEXT ..}?
# Returns dict cells {CELL {name arcs grid {transitions loads} tables {ARCKEY {cell_rise ..}}
# caps {PIN {rise F fall F}} probes {..}}} decks N cached N cpu_s S wall_ms MS.
proc ::wovel::char::characterize_cells {family cells args} {
    variable grid_n
    variable load_min
    variable trans_offset
    set o [dict merge [dict create -grid $grid_n -rundir "" -workers [::wovel::pool::default_workers] -subckt {}] $args]
    # -grid N (N x N) or NxM (N input transitions, M loads).
    set gspec [dict get $o -grid]
    if {![regexp {^(\d+)(?:x(\d+))?$} $gspec -> n m]} { set n 0; set m 0 }
    if {$m eq ""} { set m $n }
    if {$n < 2 || $m < 2} {
        return -code error -errorcode {WOVEL CHAR GRID} "-grid must be N or NxM with N, M at least 2, got \"$gspec\""
    }
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_char_[pid]_[clock milliseconds]] }
    set workers [dict get $o -workers]
    set t0 [clock milliseconds]
    CheckCorner
    ::wovel::arcs::run $family $cells -rundir [file join $rundir arcs] -workers [expr {min(2, $workers)}]
    set items {}
    set info [dict create]
    foreach c $cells {
        set sub [expr {[dict exists $o -subckt $c] ? [dict get $o -subckt $c] : ""}]
        set arcs [::wovel::arcs::arcs $family $c]
        dict set info $c [dict create name [::wovel::bench::cell_name $family $c] arcs $arcs subckt $sub \
            function [::wovel::arcs::function $family $c]]
        foreach a $arcs { lappend items [list $family $c $a $sub] }
    }
    set prs [probe_many $items $rundir $workers]
    set pi 0
    set jobs {}
    set jobkeys {}
    foreach c $cells {
        set arcs [dict get $info $c arcs]
        set sub [dict get $info $c subckt]
        lassign [ShippedTransitionRange $family $c] tlo thi
        set probes [lrange $prs $pi [expr {$pi + [llength $arcs] - 1}]]
        incr pi [llength $arcs]
        # The weakest edge of any arc reaches the largest input transition at the largest load.
        set cmax [GridLoadMax $probes $thi]
        if {$cmax <= $load_min} {
            return -code error -errorcode {WOVEL CHAR GRID} "$c ($family): no load reaches a $thi ns output transition above $load_min pF"
        }
        set trans [OffsetLogSpace $tlo $thi $n $trans_offset]
        set loads [LogSpace $load_min [format %.4g $cmax] $m]
        dict set info $c grid [dict create transitions $trans loads $loads]
        dict set info $c probes $probes
        foreach a $arcs pr $probes {
            foreach t $trans {
                foreach chunk [LoadChunks $loads] {
                    lappend jobs [PointJob $family $c $a $t $chunk $sub $pr grid]
                    lappend jobkeys [list $c [::wovel::arcs::arc_id $a] $t]
                }
            }
        }
    }
    set run [RunJobs $jobs $rundir $workers "$family grid"]
    set pts [dict create]
    foreach key $jobkeys res [dict get $run results] { dict lappend pts $key {*}$res }
    foreach c $cells {
        set grid [dict get $info $c grid]
        set tables [dict create]
        foreach a [dict get $info $c arcs] {
            set ak [::wovel::arcs::arc_id $a]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set rows {}
                foreach t [dict get $grid transitions] {
                    lappend rows [lmap r [dict get $pts [list $c $ak $t]] {dict get $r $kind}]
                }
                dict set tables $ak $kind $rows
            }
        }
        dict set info $c tables $tables
        # Pin capacitance: the charge the pin draws over its edge at the grid's middle point,
        # under the pin's first arc, divided by the supply.
        set mid [expr {$n / 2}]
        set midl [expr {$m / 2}]
        set tm [lindex [dict get $grid transitions] $mid]
        set caps [dict create]
        foreach a [dict get $info $c arcs] {
            set p [dict get $a pin]
            if {[dict exists $caps $p]} continue
            set r [lindex [dict get $pts [list $c [::wovel::arcs::arc_id $a] $tm]] $midl]
            set vdd [dict get $::wovel::config::corner vdd]
            dict set caps $p [dict create rise [expr {[dict get $r q_rise] / $vdd * 1e12}] \
                fall [expr {[dict get $r q_fall] / $vdd * 1e12}] transition $tm load [lindex [dict get $grid loads] $midl]]
        }
        dict set info $c caps $caps
        # The largest output transition simulated (for max_capacitance / max_transition).
        dict set info $c max_output_transition [LargestTransition $tables]
    }
    return [dict create family $family cells $info decks [expr {[dict get $run decks] + [llength $items]}] \
        cached [dict get $run cached] cpu_s [dict get $run cpu_s] wall_ms [expr {[clock milliseconds] - $t0}] grid_n "${n}x$m"]
}

# --------------------------------------------------------------------------------------------
# Liberty writer

proc ::wovel::char::Q {s} { return "\"$s\"" }
proc ::wovel::char::F {x} { format %.7g $x }

# The header value as Liberty text: numbers as numbers, the rest quoted.
proc ::wovel::char::HeaderValue {v} {
    if {[string is double -strict $v]} { return $v }
    return [Q $v]
}

# sdf_cond of an arc's side inputs, in the SDF syntax the kit uses: A2==1'b1&&B1==1'b0.
proc ::wovel::char::SdfCond {arc} {
    join [lmap {p v} [dict get $arc side] {string cat $p == 1'b $v}] "&&"
}

# The library group's opening and header of FAMILY's written library: the shipped header's
# conventions at the corner, NOTE in a comment. Lines, without the closing brace.
proc ::wovel::char::header_lines {family note} {
    variable header_keys
    set path [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]]
    set h [::wovel::liberty::read_header $path]
    set corner [CheckCorner]
    set prefix [dict get $::wovel::config::library $family prefix]
    set name wovel_${prefix}[dict get $corner name]
    set L {}
    lappend L "library ([Q $name]) \{"
    lappend L "    /* Written by Wovel (bin/wovel characterize): ${prefix}* cells at"
    lappend L "       [dict get $corner name] from the project's own ngspice runs of the kit's netlists"
    lappend L "       ($note). Header conventions (units,"
    lappend L "       thresholds, derate, operating conditions) as the kit's header of this corner. */"
    lappend L "    technology (\"cmos\");"
    foreach k $header_keys {
        if {![dict exists $h $k]} continue
        set v [dict get $h $k]
        if {$k eq "capacitive_load_unit"} {
            lappend L "    capacitive_load_unit ([lindex $v 0], [Q [lindex $v 1]]);"
        } else {
            lappend L "    $k : [HeaderValue $v];"
        }
    }
    if {[dict exists $h voltage_map]} {
        foreach vm [dict get $h voltage_map] { lappend L "    voltage_map ([lindex $vm 0], [lindex $vm 1]);" }
    }
    dict for {oc attrs} [::wovel::liberty::operating_conditions $path] {
        lappend L "    operating_conditions ([Q $oc]) \{"
        dict for {k v} $attrs { lappend L "        $k : [HeaderValue $v];" }
        lappend L "    \}"
    }
    return $L
}

# Liberty text of a characterisation result DATA (characterize_cells) for FAMILY; LEFT_OUT
# (kit_median_gate's) names the characterised cells the library leaves out, in its header.
proc ::wovel::char::library_text {family data {left_out {}}} {
    set cells [dict keys [dict get $data cells]]
    set macros [::wovel::cells::lef_macros $family $cells]
    set note "[string map {x { x }} [dict get $data grid_n]] grid (input transitions x loads), [dict get $data decks] decks"
    if {[dict size $left_out]} {
        append note ";\n       left out, their tables past the kit-median bound: [join [dict keys $left_out] {, }]"
    }
    set L [header_lines $family $note]
    dict for {c info} [dict get $data cells] {
        set g [dict get $info grid]
        lappend L "    lu_table_template ([Q wovel_$c]) \{"
        lappend L "        variable_1 : \"input_net_transition\";"
        lappend L "        variable_2 : \"total_output_net_capacitance\";"
        lappend L "        index_1 ([Q [join [lmap x [dict get $g transitions] {F $x}] {, }]]);"
        lappend L "        index_2 ([Q [join [lmap x [dict get $g loads] {F $x}] {, }]]);"
        lappend L "    \}"
    }
    dict for {c info} [dict get $data cells] {
        set full [dict get $info name]
        if {![dict exists $macros $full]} {
            return -code error -errorcode {WOVEL CHAR LEF} "$full has no MACRO in the $family cell LEF: no area"
        }
        lassign [dict get $macros $full size] w hh
        set g [dict get $info grid]
        lassign [::wovel::bench::SignalPins $family $c] ins out
        lappend L "    cell ([Q $full]) \{"
        lappend L "        area : [F [expr {$w * $hh}]];"
        foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
            lappend L "        pg_pin ([Q $pg]) \{" "            pg_type : [Q $type];" "            voltage_name : [Q $pg];" "        \}"
        }
        foreach p $ins {
            set cp [dict get $info caps $p]
            lappend L "        pin ([Q $p]) \{"
            lappend L "            direction : \"input\";"
            lappend L "            capacitance : [F [expr {([dict get $cp rise] + [dict get $cp fall]) / 2.0}]];"
            lappend L "            rise_capacitance : [F [dict get $cp rise]];"
            lappend L "            fall_capacitance : [F [dict get $cp fall]];"
            lappend L "            max_transition : [F [lindex [dict get $g transitions] end]];"
            lappend L "            related_ground_pin : \"VGND\";"
            lappend L "            related_power_pin : \"VPWR\";"
            lappend L "        \}"
        }
        lappend L "        pin ([Q $out]) \{"
        lappend L "            direction : \"output\";"
        lappend L "            function : [Q [dict get $info function]];"
        lappend L "            max_capacitance : [F [lindex [dict get $g loads] end]];"
        lappend L "            related_ground_pin : \"VGND\";"
        lappend L "            related_power_pin : \"VPWR\";"
        set npin [dict create]
        foreach a [dict get $info arcs] { dict incr npin [dict get $a pin] }
        foreach a [dict get $info arcs] {
            set tb [dict get $info tables [::wovel::arcs::arc_id $a]]
            lappend L "            timing () \{"
            lappend L "                related_pin : [Q [dict get $a pin]];"
            lappend L "                timing_sense : [Q [dict get $a sense]];"
            lappend L "                timing_type : \"combinational\";"
            # A pin with several sensitising assignments gets one group per assignment, each
            # selected by its condition (non-unate pins: xor2_1 A/B, mux2_1 S; also o21ai_1 B1).
            if {[dict get $npin [dict get $a pin]] > 1} {
                lappend L "                when : [Q [dict get $a when]];"
                lappend L "                sdf_cond : [Q [SdfCond $a]];"
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                lappend L "                $kind ([Q wovel_$c]) \{"
                lappend L "                    index_1 ([Q [join [lmap x [dict get $g transitions] {F $x}] {, }]]);"
                lappend L "                    index_2 ([Q [join [lmap x [dict get $g loads] {F $x}] {, }]]);"
                set rows [lmap row [dict get $tb $kind] {Q [join [lmap x $row {F $x}] {, }]}]
                lappend L "                    values ([join $rows ", \\\n                        "]);"
                lappend L "                \}"
            }
            lappend L "            \}"
        }
        lappend L "        \}"
        lappend L "    \}"
    }
    lappend L "\}"
    return "[join $L \n]\n"
}

# characterize -lib hd|hdll ?-cells LIST? -out FILE.lib ?-workers N? ?-report R.json? ?-grid N?
#     ?-rundir DIR? ?-subckt {CELL TEXT ...}?
# Characterises the cells (default: the drivers and the mapping cells) and writes the library
# atomically; returns the result dict (characterize_cells) with `out` and `text`.
proc ::wovel::char::characterize {args} {
    variable grid_n
    set o [::wovel::options [dict create -lib "" -cells [concat $::wovel::config::drivers $::wovel::config::mapping_cells] \
        -out "" -workers [::wovel::pool::default_workers] -report "" -grid $grid_n -rundir "" -subckt {}] $args {WOVEL CHAR USAGE}]
    set fam [dict get $o -lib]
    if {$fam ni $::wovel::config::families} {
        return -code error -errorcode {WOVEL CHAR USAGE} "unknown library \"$fam\": known libraries are [join $::wovel::config::families {, }]"
    }
    if {[dict get $o -out] eq ""} { return -code error -errorcode {WOVEL CHAR USAGE} "-out FILE.lib is required" }
    ::wovel::check_out_files [list -out [dict get $o -out] -report [dict get $o -report]] {} {WOVEL CHAR USAGE}
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join $::wovel::root runs char $fam] }
    set data [characterize_cells $fam [dict get $o -cells] -grid [dict get $o -grid] -rundir $rundir \
        -workers [dict get $o -workers] -subckt [dict get $o -subckt]]
    # The kit-median gate per cell: a cell whose tables miss it is left out of the library.
    set gate [kit_median_gate $fam $data [file join $rundir gate]]
    dict set data kit_median $gate
    set kept [dict filter [dict get $data cells] script {c info} {expr {![dict exists $gate left_out $c]}}]
    foreach {c d} [dict get $gate left_out] {
        puts stderr "characterize: $fam: $c left out of the library: [left_out_text $d]"
    }
    if {![dict size $kept]} {
        return -code error -errorcode {WOVEL CHAR GATE} \
            "$fam: every cell misses the kit-median bound ([join [lmap {c d} [dict get $gate left_out] {string cat $c ": " [left_out_text $d]}] {; }]): no library written"
    }
    set text [library_text $fam [dict replace $data cells $kept] [dict get $gate left_out]]
    ::wovel::write_atomic [dict get $o -out] $text
    dict set data out [dict get $o -out]
    if {[dict get $o -report] ne ""} {
        ::wovel::write_atomic [dict get $o -report] [report_json $data]
    }
    puts stderr [format "characterize: %s: %d cells characterised, %d written, %d decks (%d found done), %.0f s ngspice CPU, %.0f s wall -> %s" \
        $fam [llength [dict get $o -cells]] [dict size $kept] [dict get $data decks] [dict get $data cached] [dict get $data cpu_s] \
        [expr {[dict get $data wall_ms] / 1e3}] [dict get $o -out]]
    return $data
}

# The kit-median gate of issue 8 per cell: each characterised cell's tables against the
# shipped tables of the same cell (::wovel::libcheck::check4, the one comparison: the written
# grid points inside the shipped grid, the shipped group of the same pin, sense and state),
# median |error| per table type. A cell with a table type past the limit
# (::wovel::libcheck::limit median, the spec's plain-netlist bound), or with a group the shipped
# cell lacks, is left out. Returns dict limit L cells {CELL {KIND {median n}}} left_out {CELL
# {medians {KIND {median n}} misses {KIND ...} unmatched {TEXT ...}}}.
proc ::wovel::char::kit_median_gate {family data dir} {
    set all [library_text $family $data]
    file mkdir $dir
    set tmp [file join $dir all_[pid].lib]
    ::wovel::write_file $tmp $all
    try {
        lassign [::wovel::libcheck::read_library $tmp $family {}] wu views
    } finally {
        file delete $tmp
    }
    set shipped [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]]
    lassign [::wovel::libcheck::read_library $shipped $family [dict keys $views]] su sviews
    set c4 [::wovel::libcheck::check4 $views $wu $sviews $su]
    dict create limit [dict get $::wovel::libcheck::limit median] cells [dict get $c4 cells] \
        left_out [::wovel::libcheck::cells_missing $c4 [dict keys $views]]
}

# "cell_fall 27.1 % (limit 25 %) over 81 points, ..." for a left-out cell's entry.
proc ::wovel::char::left_out_text {d} {
    set parts {}
    foreach kind [dict get $d misses] {
        if {[dict exists $d medians $kind]} {
            lappend parts [format "%s median %.1f %% over %d points" $kind [expr {100 * [dict get $d medians $kind median]}] [dict get $d medians $kind n]]
        } else {
            lappend parts "$kind: no point to compare"
        }
    }
    foreach u [dict get $d unmatched] { lappend parts "not compared: $u" }
    return "[join $parts {, }] (limit [format %g [expr {100 * [dict get $::wovel::libcheck::limit median]}]] % against the shipped tables)"
}

# JSON report of a characterisation: counts, times and per cell its grid, probe and pin caps.
proc ::wovel::char::report_json {data} {
    package require json::write
    set cells {}
    dict for {c info} [dict get $data cells] {
        set g [dict get $info grid]
        set caps {}
        dict for {p cp} [dict get $info caps] {
            lappend caps $p [json::write object rise_capacitance_pf [F [dict get $cp rise]] fall_capacitance_pf [F [dict get $cp fall]] \
                at_transition_ns [dict get $cp transition] at_load_pf [dict get $cp load]]
        }
        lappend cells $c [json::write object \
            name [json::write string [dict get $info name]] \
            function [json::write string [dict get $info function]] \
            arcs [llength [dict get $info arcs]] \
            transitions_ns [json::write array {*}[dict get $g transitions]] \
            loads_pf [json::write array {*}[dict get $g loads]] \
            max_output_transition_ns [F [dict get $info max_output_transition]] \
            pins [json::write object {*}$caps] \
            {*}[KitMedianJson $data $c]]
    }
    json::write object family [json::write string [dict get $data family]] grid [json::write string [dict get $data grid_n]] \
        decks [dict get $data decks] found_done [dict get $data cached] cpu_s [F [dict get $data cpu_s]] \
        wall_s [F [expr {[dict get $data wall_ms] / 1e3}]] \
        kit_median_limit [expr {[dict exists $data kit_median] ? [dict get $data kit_median limit] : "null"}] \
        cells [json::write object {*}$cells]
}

# UNMET.md rows of a characterisation report (characterize -report JSON): one per cell left out
# of the written library, with its measured medians.
proc ::wovel::char::unmet_rows {jsonfile} {
    package require json
    set d [json::json2dict [::wovel::read_file $jsonfile]]
    set rows {}
    dict for {c info} [dict get $d cells] {
        if {![dict exists $info written] || [dict get $info written]} continue
        lappend rows [::wovel::unmet::row "written [dict get $d family] Liberty: $c left out of [file rootname [file tail $jsonfile]].lib (kit-median gate)" \
            8 [dict get $info left_out_reason] "median <= [format %g [expr {100 * [dict get $d kit_median_limit]}]] % per table type"]
    }
    return $rows
}

# JSON members of cell C for the kit-median gate: medians per table type {median n}, and
# written true|false (left out: its tables miss the gate; left_out_reason says how).
proc ::wovel::char::KitMedianJson {data c} {
    if {![dict exists $data kit_median]} { return {} }
    set g [dict get $data kit_median]
    set meds {}
    if {[dict exists $g cells $c]} {
        dict for {kind m} [dict get $g cells $c] {
            lappend meds $kind [json::write object median [F [dict get $m median]] points [dict get $m n]]
        }
    }
    set out [list kit_median [json::write object {*}$meds] written [expr {[dict exists $g left_out $c] ? "false" : "true"}]]
    if {[dict exists $g left_out $c]} {
        lappend out left_out_reason [json::write string [left_out_text [dict get $g left_out $c]]]
    }
    return $out
}
