# Checks of a written Liberty library (issue 8, checks 2-4), every reference number from the
# project's own ngspice runs:
#   2. direct transistor-level runs (::wovel::direct::run: a deck and a measurement of their own,
#      sharing nothing with the characterisation's decks, readers or unit conversions) at points
#      the fit never saw (midpoints of grid cells in log space, and points off the grid lines from
#      a fixed seed) against the library's bilinear interpolation (OpenSTA's rule), per table
#      type (cell_rise, cell_fall, rise_transition, fall_transition) on every arc;
#   3. every other entry against an independent simulation: timing_sense and `when` by a run
#      that flips the pin under the group's side inputs (decks/pin_cap.sp.tmpl) and reads which
#      way the output moved; rise/fall pin capacitance by a second method (the pin charged
#      through a fixed resistor against the same resistor into known capacitors); max_capacitance
#      and max_transition against the table axes they stand for and against a direct run at that
#      corner; each cell's area against W x H of its MACRO's SIZE in the cell LEF;
#   4. the written tables against the shipped tables of the same library (read only to compare)
#      at the written grid points inside the shipped grid: median |error| per table type.
# Units come from each library's header (time_unit, capacitive_load_unit,
# slew_derate_from_library): a header written wrong moves every value it scales.
namespace eval ::wovel::libcheck {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    # Gate limits. table: check 2, |lib - sim| <= max(rel x |sim|, abs ns) (issue 8).
    # median: check 4, median |lib/shipped - 1| per table type and library (issue 8).
    # cap: check 3, the ratio written / second method for capacitance, rise_capacitance and
    #   fall_capacitance within [low, high]. The written values come from the charge the pin
    #   draws over its whole edge (Miller charge of the switching output included); the second
    #   method's 50 % delay sees the first half of the edge only, where the gate shows less
    #   capacitance. Measured over the 36 input pins of both written libraries (9 x 9 grid):
    #   ratio 0.935 (hdll xor2_1 B rise; hd 0.948) to 1.295 (hdll clkbuf_4 A fall; hd 1.277);
    #   the window is that range widened by 10 % each way (0.935 / 1.1, 1.295 x 1.1). A factor
    #   of 2 from either end leaves it: 2 x 0.935 = 1.87 > high, 1.295 / 2 = 0.65 < low.
    # max_transition: check 3, the largest output transition of a direct run at (max_transition
    #   of the pin, max_capacitance of the output) within [low, high] x max_transition: at least
    #   half (issue 8), and at most the measured largest (1.019, hd clkbuf_4 A; hdll 1.015) plus
    #   10 % (the characterisation sizes max_capacitance from a linear probe at a 0.1 ns input).
    #   Measured lowest: 0.660 (hd o21ai_1 B1), 0.717 (hdll).
    # axis: max_capacitance / max_transition against the largest index of the tables they bound
    #   (relative; the writer prints 7 significant digits).
    # area: check 3, d = half a unit in the last place the cell LEF prints SIZE W BY H with (um;
    #   every MACRO of both kits' LEFs has 3 decimals): W and H stand for anything within d, so
    #   the written area may differ from W x H by up to d (W + H) + d^2 um2 (inv_2 1.380 x 2.720:
    #   0.0021 of 3.7536). The writer's 7 significant digits lie far inside; a factor of 2, or
    #   another cell's area (cells differ by whole sites, 0.46 x 2.72 um), far outside.
    variable limit [dict create \
        table          {rel 0.05 abs 0.002} \
        median         0.25 \
        cap            {low 0.85 high 1.42} \
        max_transition {low 0.5 high 1.12} \
        axis           1e-5 \
        area           0.0005]
    # The issue's figures where the product's config names them.
    if {[dict exists $::wovel::config::limit table_vs_direct]} {
        dict set limit table [dict get $::wovel::config::limit table_vs_direct]
    }
    if {[dict exists $::wovel::config::limit shipped_median_plain rel]} {
        dict set limit median [dict get $::wovel::config::limit shipped_median_plain rel]
    }
    # Check 2 points per arc: midpoints of the grid cells in rows/columns {first, middle, last}
    # cell (log space), then `random_t` input transitions off the grid lines with `random_c`
    # loads each (log space, at least `off_line` of a cell away from any grid line), more until
    # `min_points`. Seeded per arc from `seed` and the arc's name.
    variable seed 20240808
    variable random_t 2
    variable random_c 3
    variable off_line 0.15
    variable min_points 10
    # Second method for pin capacitance (decks/pin_cap.sp.tmpl): an ideal step with `edge_ps`
    # edges drives the pin through `r_ohm`; the same step through the same resistor charges the
    # reference capacitors `refs_ff`; the pin's 50 % delay placed among the references' gives
    # its capacitance (a linear RC has t50 = R C ln 2: the references are linear, so the
    # interpolation between neighbours is exact for them). Each edge is followed by `phase_ns`
    # of settling, time step cap `tmax_ps`.
    variable r_ohm 50000.0
    variable threshold 0.5
    variable refs_ff {0.25 0.5 1 2 4 8 16 32 64}
    variable edge_ps 1.0
    variable phase_ns 20.0
    variable tmax_ps 1.0
    # Output levels: at least hi_frac of the supply is high, at most lo_frac low.
    variable hi_frac 0.9
    variable lo_frac 0.1
    # Smallest input transition (ns) a direct run is asked for: below it the deck's time step
    # (ramp / 40) makes runs impractically long; a library asking for less has a wrong time unit.
    variable t_floor_ns 1e-4
    variable pin_cap_note "the measured range of written / second over both libraries, widened by 10 % each way"
}

# --------------------------------------------------------------------------------------------
# Gates: each a pure function of its values, so that a value just past a limit is tested.

# Check 2: verdict of one table value LIB against the direct run SIM (both ns).
# Returns dict err (lib - sim) rel (err / sim) limit ratio (|err| / limit) pass.
proc ::wovel::libcheck::table_gate {lib sim} {
    variable limit
    set rel [dict get $limit table rel]
    set abs [dict get $limit table abs]
    set lim [expr {max($rel * abs($sim), $abs)}]
    set err [expr {$lib - $sim}]
    dict create err $err rel [expr {$sim != 0 ? $err / $sim : Inf}] limit $lim \
        ratio [expr {abs($err) / $lim}] pass [expr {abs($err) <= $lim}]
}

# Check 3: a written capacitance LIB against the second method's REF (same unit).
# Returns dict rel (lib / ref - 1) ratio low high pass.
proc ::wovel::libcheck::cap_gate {lib ref} {
    variable limit
    set lo [dict get $limit cap low]
    set hi [dict get $limit cap high]
    if {$ref <= 0} { return [dict create rel Inf ratio Inf low $lo high $hi pass 0] }
    set r [expr {double($lib) / $ref}]
    dict create rel [expr {$r - 1.0}] ratio $r low $lo high $hi pass [expr {$r >= $lo && $r <= $hi}]
}

# Check 3: the largest of the output transitions OUTS (each edge's) simulated at
# (max_transition, max_capacitance) against the max_transition MAXT it must not overrun (ns).
# Returns dict out (that largest) ratio low high pass.
proc ::wovel::libcheck::maxtran_gate {outs maxt} {
    variable limit
    set lo [dict get $limit max_transition low]
    set hi [dict get $limit max_transition high]
    set out [tcl::mathfunc::max {*}$outs]
    set r [expr {$maxt > 0 ? $out / $maxt : Inf}]
    dict create out $out ratio $r low $lo high $hi pass [expr {$r >= $lo && $r <= $hi}]
}

# Check 3: an attribute VALUE that stands for the largest table index AXISMAX.
proc ::wovel::libcheck::axis_gate {value axismax} {
    variable limit
    set r [expr {$axismax > 0 ? $value / $axismax - 1.0 : Inf}]
    dict create rel $r limit [dict get $limit axis] pass [expr {abs($r) <= [dict get $limit axis]}]
}

# Check 3: a written AREA (um2) against the cell LEF's SIZE W BY H (um).
# Returns dict lef_area err (area - W x H) limit ratio (area / W x H) pass.
proc ::wovel::libcheck::area_gate {area w h} {
    variable limit
    set d [dict get $limit area]
    set ref [expr {double($w) * $h}]
    set lim [expr {$d * ($w + $h) + $d * $d}]
    set err [expr {$area - $ref}]
    dict create lef_area $ref err $err limit $lim ratio [expr {$ref > 0 ? $area / $ref : Inf}] \
        pass [expr {abs($err) <= $lim}]
}

# Check 4: the median |relative error| of a table type in a library.
proc ::wovel::libcheck::median_gate {median} {
    variable limit
    dict create median $median limit [dict get $limit median] pass [expr {$median <= [dict get $limit median]}]
}

# Check 3: the direction the simulated output moved (levels in V) -> positive_unate,
# negative_unate or none.
proc ::wovel::libcheck::sense_of {after_rise after_fall vdd} {
    variable hi_frac
    variable lo_frac
    if {$after_rise >= $hi_frac * $vdd && $after_fall <= $lo_frac * $vdd} { return positive_unate }
    if {$after_rise <= $lo_frac * $vdd && $after_fall >= $hi_frac * $vdd} { return negative_unate }
    return none
}

proc ::wovel::libcheck::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} { return -code error -errorcode {WOVEL LIBCHECK EMPTY} "median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}
}

# --------------------------------------------------------------------------------------------
# Units and interpolation

# Scales of a header: dict time_ns (ns per time_unit) cap_pf (pF per capacitive_load_unit)
# derate (slew_derate_from_library) and the thresholds.
proc ::wovel::libcheck::units {hdr {who library}} {
    set tu [expr {[dict exists $hdr time_unit] ? [dict get $hdr time_unit] : ""}]
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)\s*$} $tu -> v u]} {
        return -code error -errorcode {WOVEL LIBCHECK UNITS} "$who: time_unit \"$tu\" is not a number and fs|ps|ns|us|ms|s"
    }
    set ts [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3 ms 1e6 s 1e9} [string tolower $u]]
    set cu [expr {[dict exists $hdr capacitive_load_unit] ? [dict get $hdr capacitive_load_unit] : ""}]
    if {[llength $cu] != 2 || ![string is double -strict [lindex $cu 0]]
            || [string tolower [lindex $cu 1]] ni {ff pf nf uf}} {
        return -code error -errorcode {WOVEL LIBCHECK UNITS} "$who: capacitive_load_unit \"$cu\" is not (number, ff|pf|nf|uf)"
    }
    set cs [expr {[lindex $cu 0] * [dict get {ff 1e-3 pf 1.0 nf 1e3 uf 1e6} [string tolower [lindex $cu 1]]]}]
    set d [dict create time_ns [expr {$v * $ts}] cap_pf $cs \
        derate [expr {[dict exists $hdr slew_derate_from_library] ? double([dict get $hdr slew_derate_from_library]) : 1.0}]]
    foreach k {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_fall input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall} {
        if {![dict exists $hdr $k]} {
            return -code error -errorcode {WOVEL LIBCHECK UNITS} "$who: header lacks $k"
        }
        dict set d $k [dict get $hdr $k]
    }
    return $d
}

# Index of the interval of AXIS (ascending) that interpolates X, as OpenSTA's findAxisIndex:
# the first interval below the axis, the last above it (linear extrapolation there).
proc ::wovel::libcheck::AxisIndex {axis x} {
    set n [llength $axis]
    if {$n < 2 || $x <= [lindex $axis 1]} { return 0 }
    if {$x >= [lindex $axis end-1]} { return [expr {$n - 2}] }
    set lo 1
    set hi [expr {$n - 2}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {$x >= [lindex $axis $m]} { set lo $m } else { set hi $m }
    }
    return $lo
}

# Bilinear interpolation of a Liberty table dict (index_1, index_2, values: rows along index_1)
# at X (index_1 unit) and Y (index_2 unit), OpenSTA's Table2::findValue: linear in the index
# values, the enclosing cell's four corners, extrapolated from the edge cell outside the grid.
# A one-point axis is constant along that axis.
proc ::wovel::libcheck::interp {table x y} {
    set a1 [dict get $table index_1]
    set a2 [dict get $table index_2]
    set v [dict get $table values]
    if {[llength $v] != [llength $a1] || [llength [lindex $v 0]] != [llength $a2]} {
        return -code error -errorcode {WOVEL LIBCHECK TABLE} \
            "table of [llength $v] x [llength [lindex $v 0]] values on a [llength $a1] x [llength $a2] grid"
    }
    if {[llength $a1] == 1} {
        set i 0; set d1 0.0; set i1 0
    } else {
        set i [AxisIndex $a1 $x]; set i1 [expr {$i + 1}]
        set d1 [expr {($x - [lindex $a1 $i]) / double([lindex $a1 $i1] - [lindex $a1 $i])}]
    }
    if {[llength $a2] == 1} {
        set j 0; set d2 0.0; set j1 0
    } else {
        set j [AxisIndex $a2 $y]; set j1 [expr {$j + 1}]
        set d2 [expr {($y - [lindex $a2 $j]) / double([lindex $a2 $j1] - [lindex $a2 $j])}]
    }
    set y00 [lindex $v $i $j]
    set y10 [lindex $v $i1 $j]
    set y01 [lindex $v $i $j1]
    set y11 [lindex $v $i1 $j1]
    expr {(1 - $d1) * (1 - $d2) * $y00 + $d1 * (1 - $d2) * $y10 + $d1 * $d2 * $y11 + (1 - $d1) * $d2 * $y01}
}

# --------------------------------------------------------------------------------------------
# Reading a library: cells, their pins and their timing groups as arcs

# Names of the cells of the Liberty file PATH (every cell group).
proc ::wovel::libcheck::cell_names {path} {
    set lib [::wovel::liberty::Read $path]
    set out {}
    foreach g [dict get $lib groups] {
        if {[dict get $g type] eq "cell"} { lappend out [lindex [dict get $g args] 0] }
    }
    return $out
}

# Inputs, the output, its function and its timing groups, each group with the side states it
# stands for. Returns dict inputs {..} output PIN function F groups {GROUP ..}, each GROUP the
# reader's timing dict plus key (a name for reports), states (list of side dicts: the when's
# states, or for a group without when the first state under which the written function follows
# the pin with the group's sense, else the first under which it follows the pin at all),
# fsense (the sense the written function gives in the first state) and problem (why the group
# has no state, else "").
proc ::wovel::libcheck::cell_view {full cell} {
    set ins {}
    set outs {}
    dict for {p pd} [dict get $cell pins] {
        if {![dict exists $pd direction]} continue
        switch -- [dict get $pd direction] {
            input { lappend ins $p }
            output { lappend outs $p }
        }
    }
    if {[llength $outs] != 1 || ![llength $ins]} {
        return -code error -errorcode {WOVEL LIBCHECK CELL} "$full: expected inputs and one output, found inputs {$ins} outputs {$outs}"
    }
    set out [lindex $outs 0]
    set od [dict get $cell pins $out]
    if {![dict exists $od function]} {
        return -code error -errorcode {WOVEL LIBCHECK CELL} "$full: output $out has no function"
    }
    set ftree [::wovel::arcs::parse_expr [dict get $od function]]
    set groups {}
    set seen [dict create]
    foreach g [dict get $od timing] {
        set pin [dict get $g related_pin]
        set sense [expr {[dict exists $g timing_sense] ? [dict get $g timing_sense] : ""}]
        set when [expr {[dict exists $g when] ? [dict get $g when] : ""}]
        set key $pin
        if {$when ne ""} { append key " when $when" }
        if {[dict exists $seen $key]} { append key " ($sense)" }
        dict set seen $key 1
        set others [lsort [lsearch -all -inline -not -exact $ins $pin]]
        set problem ""
        set states {}
        set fsense ""
        if {$pin ni $ins} {
            set problem "related_pin $pin is not an input"
        } else {
            set cands {}
            set wtree [expr {$when ne "" ? [::wovel::arcs::parse_expr $when] : ""}]
            set n [llength $others]
            for {set r 0} {$r < (1 << $n)} {incr r} {
                set side [dict create]
                foreach p $others b [split [::wovel::arcs::Bits $r $n] ""] { dict set side $p $b }
                if {$n == 0} { set side [dict create] }
                set f0 [::wovel::arcs::eval_expr $ftree [dict merge $side [dict create $pin 0]]]
                set f1 [::wovel::arcs::eval_expr $ftree [dict merge $side [dict create $pin 1]]]
                set fs [expr {$f1 == $f0 ? "none" : $f1 > $f0 ? "positive_unate" : "negative_unate"}]
                if {$wtree ne ""} {
                    if {[catch {::wovel::arcs::eval_expr $wtree $side} ok]} {
                        set problem "when \"$when\": $ok"
                        break
                    }
                    if {$ok} { lappend states $side; lappend cands $fs }
                } elseif {$fs ne "none"} {
                    lappend cands [list $side $fs]
                }
            }
            if {$problem eq "" && $wtree ne ""} {
                if {![llength $states]} { set problem "when \"$when\" selects no state of the other inputs" }
                set fsense [lindex $cands 0]
            } elseif {$problem eq ""} {
                set pick [lsearch -exact -index 1 $cands $sense]
                if {$pick < 0} { set pick 0 }
                if {![llength $cands]} {
                    set problem "the function does not depend on $pin"
                } else {
                    set states [list [lindex $cands $pick 0]]
                    set fsense [lindex $cands $pick 1]
                }
            }
        }
        lappend groups [dict merge $g [dict create key $key states $states fsense $fsense problem $problem]]
    }
    dict create inputs $ins output $out function [dict get $od function] groups $groups
}

# "A=1 B=0"
proc ::wovel::libcheck::side_text {side} {
    if {![dict size $side]} { return "-" }
    join [lmap {p v} $side {string cat $p = $v}]
}

# --------------------------------------------------------------------------------------------
# Check 2 points

# Park-Miller generator on a per-arc state.
proc ::wovel::libcheck::Rand {statev} {
    upvar 1 $statev s
    set s [expr {($s * 16807) % 2147483647}]
    return [expr {$s / 2147483647.0}]
}

# Value at fractional index U of a log-spaced axis (log interpolation between grid lines).
proc ::wovel::libcheck::AxisAt {axis u} {
    set i [expr {min(int(floor($u)), [llength $axis] - 2)}]
    set f [expr {$u - $i}]
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i + 1}]]
    if {$a > 0 && $b > 0} { return [expr {exp(log($a) + $f * (log($b) - log($a)))}] }
    return [expr {$a + $f * ($b - $a)}]
}

# Check 2 points of a table grid (axes in the library's units), for the arc named NAME: list of
# {x y how}, how = mid (a grid cell's midpoint in log space) or off (off the grid lines).
proc ::wovel::libcheck::points {a1 a2 name} {
    variable seed
    variable random_t
    variable random_c
    variable off_line
    variable min_points
    set n1 [llength $a1]
    set n2 [llength $a2]
    if {$n1 < 2 || $n2 < 2} {
        return -code error -errorcode {WOVEL LIBCHECK GRID} "$name: a grid of $n1 x $n2 has no cell to check inside"
    }
    set rows [lsort -integer -unique [list 0 [expr {($n1 - 2) / 2}] [expr {$n1 - 2}]]]
    set cols [lsort -integer -unique [list 0 [expr {($n2 - 2) / 2}] [expr {$n2 - 2}]]]
    set pts {}
    foreach i $rows {
        foreach j $cols {
            lappend pts [list [AxisAt $a1 [expr {$i + 0.5}]] [AxisAt $a2 [expr {$j + 0.5}]] mid]
        }
    }
    set s [expr {($seed ^ [zlib crc32 $name]) % 2147483646 + 1}]
    set nt 0
    while {$nt < $random_t || [llength $pts] < $min_points} {
        incr nt
        set u [expr {int(floor([Rand s] * ($n1 - 1))) + $off_line + (1 - 2 * $off_line) * [Rand s]}]
        set x [AxisAt $a1 $u]
        for {set k 0} {$k < $random_c} {incr k} {
            set w [expr {int(floor([Rand s] * ($n2 - 1))) + $off_line + (1 - 2 * $off_line) * [Rand s]}]
            lappend pts [list $x [AxisAt $a2 $w] off]
        }
    }
    return $pts
}

# --------------------------------------------------------------------------------------------
# The pin deck: second capacitance method and the sense/when runs

proc ::wovel::libcheck::Num {x} { format %.9g $x }

# Deck text for one cell: INSTS a list of dicts {pin side load_pf}; returns {text measures}.
# SCALE multiplies the time-step cap (a rerun by the runner, see run_pin_decks).
proc ::wovel::libcheck::pin_deck_text {family cell insts dir {scale 1.0}} {
    variable r_ohm
    variable refs_ff
    variable edge_ps
    variable phase_ns
    variable tmax_ps
    set name [::wovel::bench::cell_name $family $cell]
    set vdd [dict get $::wovel::config::corner vdd]
    set sub [::wovel::bench::cell_subckt $family $cell]
    lassign [::wovel::bench::SignalPins $family $cell] ins out
    set edge [expr {$edge_ps * 1e-12}]
    set phase [expr {$phase_ns * 1e-9}]
    set e1 1e-10
    set e2 [expr {$e1 + $edge + $phase}]
    set e3 [expr {$e2 + $edge + $phase}]
    variable threshold
    set half [Num [expr {$vdd / 2.0}]]
    set thr_r [Num [expr {$vdd * $threshold}]]
    set thr_f [Num [expr {$vdd * (1.0 - $threshold)}]]
    set pwl [list 0 0 [Num $e1] 0 [Num [expr {$e1 + $edge}]] $vdd [Num $e2] $vdd [Num [expr {$e2 + $edge}]] 0]
    set lines {}
    set save {v(vs)}
    set meas {}
    set mlist {}
    set k 0
    foreach c $refs_ff {
        incr k
        lappend lines "Rref$k vs ref$k [Num $r_ohm]" "Cref$k ref$k 0 [Num [expr {$c * 1e-15}]]"
        lappend save v(ref$k)
        foreach e {rise fall} {
            set E [string toupper $e]
            set th [expr {$e eq "rise" ? $thr_r : $thr_f}]
            lappend meas "meas tran t50_ref${k}_$e TRIG v(vs) VAL=$half $E=1 TARG v(ref$k) VAL=$th $E=1" "print t50_ref${k}_$e"
            lappend mlist [list t50_ref${k}_$e ref $k $e]
        }
    }
    set k 0
    foreach inst $insts {
        incr k
        set map [dict create [dict get $inst pin] p$k $out o$k]
        dict for {p v} [dict get $inst side] { dict set map $p [expr {$v ? "vpwr" : "0"}] }
        lappend lines "* instance $k: pin [dict get $inst pin], [side_text [dict get $inst side]], load [dict get $inst load_pf] pF"
        lappend lines "Rin$k vs p$k [Num $r_ohm]"
        lappend lines [::wovel::bench::CellInstanceMap X$k $family $cell $map]
        lappend lines "Cl$k o$k 0 [Num [expr {[dict get $inst load_pf] * 1e-12}]]"
        lappend save v(p$k) v(o$k)
        foreach e {rise fall} {
            set E [string toupper $e]
            set th [expr {$e eq "rise" ? $thr_r : $thr_f}]
            lappend meas "meas tran t50_p${k}_$e TRIG v(vs) VAL=$half $E=1 TARG v(p$k) VAL=$th $E=1" "print t50_p${k}_$e"
            lappend mlist [list t50_p${k}_$e pin $k $e]
        }
        foreach {ph at} [list init $e1 rise $e2 fall $e3] {
            lappend meas "meas tran lvl_${k}_$ph FIND v(o$k) AT=[Num $at]" "print lvl_${k}_$ph"
            lappend mlist [list lvl_${k}_$ph lvl $k $ph]
        }
    }
    set tmax [expr {$tmax_ps * 1e-12 * $scale}]
    lassign [dict get $::wovel::config::corner models] rel section
    set models [file join [file normalize $dir] models_$section.spice]
    set map [list @TITLE@ "$name ($family, [dict get $::wovel::config::corner name])" \
        @R@ [Num $r_ohm] @REFS@ [join $refs_ff {, }] @EDGE@ [Num $edge] @PHASE@ [Num $phase] \
        @E1@ [Num $e1] @E2@ [Num $e2] @E3@ [Num $e3] \
        @MODEL_INCLUDE@ ".include \"$models\"" @TEMP@ [dict get $::wovel::config::corner temperature] \
        @CELL@ $sub @VDD@ $vdd @PWL@ [join $pwl] @LINES@ [join $lines \n] \
        @TMAX@ [Num $tmax] @TSTOP@ [Num [expr {$e3 + 10 * $tmax}]] @SAVE@ [join $save] @MEASURES@ [join $meas \n]]
    set text [string map $map [::wovel::deck_template pin_cap.sp.tmpl]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        return -code error -errorcode {WOVEL LIBCHECK TEMPLATE} "deck template placeholder $left not filled"
    }
    return [list $text $mlist]
}

# Capacitance (pF) whose reference 50 % delay equals T (s), interpolated between the reference
# capacitors that bracket it; an error naming WHO when T lies outside the references.
proc ::wovel::libcheck::CapFromDelay {t refs_t who} {
    variable refs_ff
    set n [llength $refs_ff]
    for {set k 0} {$k < $n - 1} {incr k} {
        set ta [lindex $refs_t $k]
        set tb [lindex $refs_t [expr {$k + 1}]]
        if {$t >= $ta && $t <= $tb} {
            set ca [lindex $refs_ff $k]
            set cb [lindex $refs_ff [expr {$k + 1}]]
            return [expr {($ca + ($t - $ta) / ($tb - $ta) * ($cb - $ca)) * 1e-3}]
        }
    }
    return -code error -errorcode {WOVEL LIBCHECK PINCAP} \
        "$who: 50 % delay [format %.4g [expr {$t * 1e12}]] ps outside the references' [format %.4g [expr {[lindex $refs_t 0] * 1e12}]]-[format %.4g [expr {[lindex $refs_t end] * 1e12}]] ps ([lindex $refs_ff 0]-[lindex $refs_ff end] fF)"
}

# Run the pin decks JOBS (dicts family cell insts) through the one ngspice runner (a deck
# stopped by "Timestep too small" runs again with a smaller cap); per job a list (per instance)
# of dicts cap_rise cap_fall (pF) t50_rise t50_fall (s) init after_rise after_fall (V).
# Returns {results cpu_s decks}.
proc ::wovel::libcheck::run_pin_decks {jobs rundir workers} {
    set jobs [lmap j $jobs {dict merge $j [dict create tag pin_[dict get $j family]_[dict get $j cell]]}]
    set run [::wovel::runner::run $jobs -deck ::wovel::libcheck::PinDeck -read ::wovel::libcheck::ReadPinDeck \
        -rundir [file join $rundir pin] -workers $workers -label libcheck]
    dict create results [dict get $run results] cpu_s [dict get $run cpu_s] decks [llength $jobs]
}

# The runner's -deck command for a pin deck job.
proc ::wovel::libcheck::PinDeck {job dir} {
    pin_deck_text [dict get $job family] [dict get $job cell] [dict get $job insts] $dir \
        [expr {[dict exists $job tmax_scale] ? [dict get $job tmax_scale] : 1.0}]
}

# The runner's -read command for a pin deck: the list of instance dicts, or an error naming the
# cell, the deck and each failed measurement.
proc ::wovel::libcheck::ReadPinDeck {job mlist deck output rc} {
    variable refs_ff
    set name [::wovel::bench::cell_name [dict get $job family] [dict get $job cell]]
    set where "$name ([dict get $job family]) pin deck $deck"
    lassign [::wovel::bench::ngspice_values $output $rc] e val
    set res [dict create]
    if {![llength $e]} {
        foreach m $mlist {
            lassign $m mname what k edge
            if {![dict exists $val $mname]} {
                set inst [expr {$what eq "ref" ? "reference [lindex $refs_ff [expr {$k - 1}]] fF" :
                    "pin [dict get [lindex [dict get $job insts] [expr {$k - 1}]] pin] ([side_text [dict get [lindex [dict get $job insts] [expr {$k - 1}]] side]])"}]
                lappend e "$inst: measurement $mname ($edge) failed"
                continue
            }
            dict set res $what $k $edge [dict get $val $mname]
        }
    }
    if {[llength $e]} { return -code error -errorcode {WOVEL LIBCHECK FAILED} "$where: [join $e {; }]" }
    set out {}
    set k 0
    foreach inst [dict get $job insts] {
        incr k
        set who "$name pin [dict get $inst pin] ([side_text [dict get $inst side]])"
        set d [dict create]
        foreach edge {rise fall} {
            set refs_t [lmap r [lsort -integer [dict keys [dict get $res ref]]] {dict get $res ref $r $edge}]
            dict set d cap_$edge [CapFromDelay [dict get $res pin $k $edge] $refs_t "$who, $edge edge"]
            dict set d t50_$edge [dict get $res pin $k $edge]
        }
        dict set d init [dict get $res lvl $k init]
        dict set d after_rise [dict get $res lvl $k rise]
        dict set d after_fall [dict get $res lvl $k fall]
        lappend out $d
    }
    return $out
}

# --------------------------------------------------------------------------------------------
# Check 3: area against the cell LEF

# SIZE of the MACROs CELLS (full names) of the cell LEF PATH, read line by line here and not
# through ::wovel::techlef::read_macros: the writer takes its area from that reader, and a
# reference read by the same code would share its faults. Returns dict name -> {w W h H line N};
# a macro the file lacks, or one without SIZE, is not in the result. A SIZE line of a macro
# asked for that is not `SIZE W BY H ;` with numbers is an error at PATH:LINE.
proc ::wovel::libcheck::LefSizes {path cells} {
    set out [dict create]
    set macro ""
    set n 0
    foreach line [split [::wovel::read_file $path] \n] {
        incr n
        set line [regsub {#.*} $line ""]
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set macro [expr {$name in $cells ? $name : ""}]
        } elseif {$macro ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $macro} {
            set macro ""
        } elseif {$macro ne "" && [regexp {^\s*SIZE\M} $line]} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+([^\s;]+)\s*;\s*$} $line -> w h]
                    || ![string is double -strict $w] || ![string is double -strict $h]} {
                return -code error -errorcode {WOVEL LIBCHECK LEF} \
                    "$path:$n: MACRO $macro: SIZE must read 'SIZE W BY H ;' with numbers: [string trim $line]"
            }
            if {![dict exists $out $macro]} { dict set out $macro [dict create w $w h $h line $n] }
        }
    }
    return $out
}

# Check 3, area: each written cell's `area` (VIEWS, read_library's) against W x H of its MACRO's
# SIZE in the FAMILY's cell LEF (or LEF). Returns dict CELL {area w h lef_area err limit ratio
# pass ?problem?}; a cell without a written area or without a SIZE in the LEF fails.
proc ::wovel::libcheck::check_area {views family {lef ""}} {
    if {$lef eq ""} { set lef [::wovel::config::pdk_path [dict get $::wovel::config::library $family lef]] }
    set sizes [LefSizes $lef [lmap {c v} $views {dict get $v full}]]
    set out [dict create]
    dict for {c v} $views {
        set full [dict get $v full]
        set a [dict get $v cell area]
        if {$a eq ""} {
            dict set out $c [dict create pass 0 problem "no area written"]
        } elseif {![dict exists $sizes $full]} {
            dict set out $c [dict create pass 0 area $a problem "no SIZE of MACRO $full in $lef"]
        } else {
            set s [dict get $sizes $full]
            dict set out $c [dict merge [dict create area $a w [dict get $s w] h [dict get $s h]] \
                [area_gate $a [dict get $s w] [dict get $s h]]]
        }
    }
    return $out
}

# --------------------------------------------------------------------------------------------
# Check 4: the shipped tables

# The shipped group of the same cell that times the written group WG (cell view groups):
# same related_pin and timing_sense; when both libraries give when, the shipped when must
# select the written group's first state; without a shipped when, the first of that sense.
proc ::wovel::libcheck::ShippedGroup {sview wg} {
    set pin [dict get $wg related_pin]
    set sense [dict get $wg timing_sense]
    set state [lindex [dict get $wg states] 0]
    set fallback ""
    foreach g [dict get $sview groups] {
        if {[dict get $g related_pin] ne $pin || [dict get $g timing_sense] ne $sense} continue
        if {[dict exists $g when] && [dict get $g when] ne ""} {
            if {$state ne "" && $state in [dict get $g states]} { return $g }
            continue
        }
        if {$fallback eq ""} { set fallback $g }
    }
    return $fallback
}

# Check 4 of one library: WVIEWS and SVIEWS (cell -> cell_view), WU and SU (units). Returns dict
# kinds {KIND {median n pass worst {..}}} cells {CELL {KIND {median n}}} points N unmatched {..}.
proc ::wovel::libcheck::check4 {wviews wu sviews su} {
    variable kinds
    set all [dict create]
    set worst [dict create]
    set cells [dict create]
    set cworst [dict create]
    set unmatched {}
    dict for {c wv} $wviews {
        if {![dict exists $sviews $c]} { lappend unmatched "$c: not in the shipped library"; continue }
        set sv [dict get $sviews $c]
        set per [dict create]
        foreach wg [dict get $wv groups] {
            set sg [ShippedGroup $sv $wg]
            if {$sg eq ""} { lappend unmatched "$c [dict get $wg key]: no shipped group of that pin and sense"; continue }
            foreach kind $kinds {
                if {![dict exists $wg tables $kind] || ![dict exists $sg tables $kind]} {
                    lappend unmatched "$c [dict get $wg key] $kind: missing"
                    continue
                }
                set wt [dict get $wg tables $kind]
                set st [dict get $sg tables $kind]
                # Both in ns and pF; transitions as 20-80 times (x derate), so that libraries
                # of different derates compare.
                set wx [expr {[dict get $wu time_ns] * [dict get $wu derate]}]
                set sx [expr {[dict get $su time_ns] * [dict get $su derate]}]
                set vw [expr {[string match *transition $kind] ? $wx : [dict get $wu time_ns]}]
                set vs [expr {[string match *transition $kind] ? $sx : [dict get $su time_ns]}]
                set s1 [dict get $st index_1]
                set s2 [dict get $st index_2]
                set lo1 [expr {[lindex $s1 0] * $sx}]; set hi1 [expr {[lindex $s1 end] * $sx}]
                set lo2 [expr {[lindex $s2 0] * [dict get $su cap_pf]}]; set hi2 [expr {[lindex $s2 end] * [dict get $su cap_pf]}]
                foreach x [dict get $wt index_1] row [dict get $wt values] {
                    set xp [expr {$x * $wx}]
                    if {$xp < $lo1 * (1 - 1e-9) || $xp > $hi1 * (1 + 1e-9)} continue
                    foreach y [dict get $wt index_2] v $row {
                        set yp [expr {$y * [dict get $wu cap_pf]}]
                        if {$yp < $lo2 * (1 - 1e-9) || $yp > $hi2 * (1 + 1e-9)} continue
                        set ship [expr {[interp $st [expr {$xp / $sx}] [expr {$yp / [dict get $su cap_pf]}]] * $vs}]
                        set mine [expr {$v * $vw}]
                        set rel [expr {$ship != 0 ? $mine / $ship - 1.0 : Inf}]
                        dict lappend all $kind [expr {abs($rel)}]
                        dict lappend per $kind [expr {abs($rel)}]
                        set here [dict create rel $rel cell $c group [dict get $wg key] kind $kind \
                            transition_ns [expr {$xp / [dict get $wu derate]}] load_pf $yp written_ns $mine shipped_ns $ship]
                        if {![dict exists $worst $kind] || abs($rel) > abs([dict get $worst $kind rel])} {
                            dict set worst $kind $here
                        }
                        if {![dict exists $cworst $c] || abs($rel) > abs([dict get $cworst $c rel])} {
                            dict set cworst $c $here
                        }
                    }
                }
            }
        }
        dict for {kind xs} $per { dict set cells $c $kind [dict create median [median $xs] n [llength $xs]] }
    }
    set out [dict create]
    foreach kind $kinds {
        if {![dict exists $all $kind]} {
            dict set out $kind [dict create median NaN n 0 pass 0 limit [dict get [median_gate 0] limit] worst {}]
            continue
        }
        set m [median [dict get $all $kind]]
        dict set out $kind [dict merge [median_gate $m] [dict create n [llength [dict get $all $kind]] worst [dict get $worst $kind]]]
    }
    dict create kinds $out cells $cells cell_worst $cworst unmatched $unmatched
}

# Check 4 per cell, of a check4 result C4 over CELLS: the cells that miss, each with its medians
# {KIND {median n}}, the table types past the limit or without a point to compare (misses), and
# the groups the shipped cell lacks (unmatched). Returns dict CELL {medians misses unmatched}.
proc ::wovel::libcheck::cells_missing {c4 cells} {
    variable kinds
    set out [dict create]
    foreach c $cells {
        set meds [expr {[dict exists $c4 cells $c] ? [dict get $c4 cells $c] : {}}]
        set misses {}
        foreach kind $kinds {
            if {![dict exists $meds $kind] || ![dict get [median_gate [dict get $meds $kind median]] pass]} {
                lappend misses $kind
            }
        }
        set um [concat [lsearch -all -inline -glob [dict get $c4 unmatched] "$c *"] \
            [lsearch -all -inline -glob [dict get $c4 unmatched] "$c:*"]]
        if {[llength $misses] || [llength $um]} {
            dict set out $c [dict create medians $meds misses $misses unmatched $um]
        }
    }
    return $out
}

# --------------------------------------------------------------------------------------------
# Driver: checks 2-4 of one library

# Reads LIBFILE's cells as views; short names (inv_2) or full names; default: every cell of the
# file. Returns {units views fulls}.
proc ::wovel::libcheck::read_library {libfile family cells} {
    set hdr [::wovel::liberty::read_header $libfile]
    set u [units $hdr $libfile]
    set prefix [dict get $::wovel::config::library $family prefix]
    if {![llength $cells]} {
        set fulls [cell_names $libfile]
    } else {
        set fulls [lmap c $cells {::wovel::bench::cell_name $family $c}]
    }
    set read [::wovel::liberty::read_cells $libfile $fulls]
    set views [dict create]
    foreach f $fulls {
        if {![dict exists $read $f]} {
            return -code error -errorcode {WOVEL LIBCHECK CELL} "$libfile has no cell $f"
        }
        if {![string match $prefix* $f]} {
            return -code error -errorcode {WOVEL LIBCHECK CELL} "$f is not a $family cell (prefix $prefix)"
        }
        set short [string range $f [string length $prefix] end]
        dict set views $short [dict merge [cell_view $f [dict get $read $f]] [dict create full $f cell [dict get $read $f]]]
    }
    return [list $u $views]
}

# ::wovel::libcheck::run LIBFILE FAMILY ?-cells LIST? ?-rundir DIR? ?-workers N? ?-report F?
#     ?-shipped PATH?
# Checks 2-4 of the written library LIBFILE of FAMILY (hd|hdll) against direct runs of the kit's
# cells (and, check 4, the family's shipped Liberty, or -shipped PATH). Returns a dict:
#   library family cells units
#   check2 {CELL {GROUPKEY {arc {..} points N kinds {KIND {pass worst {..}}} pass problem}}}
#   check3 {sense {CELL {GROUPKEY {..}}} caps {CELL {PIN {..}}} max {CELL {..}} area {CELL {..}}}
#   check4 {kinds {KIND {median pass worst}} cells {..} unmatched}
#   gates {check2 0|1 check3_sense check3_function check3_pins check3_caps check3_max
#          check3_area check4}
#   pass 0|1 (every gate, check 4 included: an accuracy gate that misses fails)
#   decks N cpu_s S wall_s S
# With -report F, the markdown report of this one library is written to F.
proc ::wovel::libcheck::run {libfile family args} {
    variable kinds
    variable t_floor_ns
    set o [::wovel::options [dict create -cells {} -rundir "" -workers 3 -report "" -shipped ""] $args {WOVEL LIBCHECK USAGE}]
    if {$family ni $::wovel::config::families} {
        return -code error -errorcode {WOVEL LIBCHECK USAGE} "unknown library \"$family\": known libraries are [join $::wovel::config::families {, }]"
    }
    ::wovel::check_out_files [list -report [dict get $o -report]] [LibraryInputs [list $family $libfile]] {WOVEL LIBCHECK USAGE}
    set workers [dict get $o -workers]
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_libcheck_[pid]_[clock milliseconds]] }
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set t0 [clock milliseconds]
    lassign [read_library $libfile $family [dict get $o -cells]] wu views
    set fu [units [::wovel::bench::Header $family] "$family header"]
    foreach k {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_fall input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $wu $k] != [dict get $fu $k]} {
            return -code error -errorcode {WOVEL LIBCHECK UNITS} \
                "$libfile: $k [dict get $wu $k] differs from the $family header's [dict get $fu $k]: a written library keeps the kit's conventions"
        }
    }
    set vdd [dict get $::wovel::config::corner vdd]
    set tn [dict get $wu time_ns]
    set cp [dict get $wu cap_pf]
    set decks 0
    set cpu 0.0

    # ---- Check 3 runs first: the pin decks (sense/when of every group state, pin capacitance).
    set pinjobs {}
    set pininsts [dict create]
    set instof [dict create]
    dict for {c v} $views {
        set insts {}
        foreach g [dict get $v groups] {
            set load [MidLoad $g $cp]
            set si 0
            foreach st [dict get $g states] {
                dict set instof $c [dict get $g key] $si [llength $insts]
                lappend insts [dict create pin [dict get $g related_pin] side $st load_pf $load]
                incr si
            }
        }
        # A pin with no timing group still gets its capacitance measured (all side inputs 0).
        foreach p [dict get $v inputs] {
            if {$p in [lmap i $insts {dict get $i pin}]} continue
            set side [dict create]
            foreach q [dict get $v inputs] { if {$q ne $p} { dict set side $q 0 } }
            dict set instof $c "pin $p" 0 [llength $insts]
            lappend insts [dict create pin $p side $side load_pf 0.001]
        }
        lappend pinjobs [dict create family $family cell $c insts $insts]
        dict set pininsts $c $insts
    }
    set pr [run_pin_decks $pinjobs $rundir $workers]
    incr decks [dict get $pr decks]
    set cpu [expr {$cpu + [dict get $pr cpu_s]}]
    set pinres [dict create]
    foreach job $pinjobs res [dict get $pr results] { dict set pinres [dict get $job cell] $res }

    set sense [dict create]
    set caps [dict create]
    set arcs [dict create]
    dict for {c v} $views {
        set res [dict get $pinres $c]
        foreach g [dict get $v groups] {
            set key [dict get $g key]
            set wsense [expr {[dict exists $g timing_sense] ? [dict get $g timing_sense] : ""}]
            if {[dict get $g problem] ne ""} {
                dict set sense $c $key [dict create pass 0 timing_sense $wsense problem [dict get $g problem] states {}]
                continue
            }
            set sts {}
            set ok 1
            set fok 1
            set si 0
            set ftree [::wovel::arcs::parse_expr [dict get $v function]]
            foreach st [dict get $g states] {
                set r [lindex $res [dict get $instof $c $key $si]]
                set sim [sense_of [dict get $r after_rise] [dict get $r after_fall] $vdd]
                set pass [expr {$sim eq $wsense}]
                if {!$pass} { set ok 0 }
                # The written function at the two simulated rows (pin 1 / pin 0 under the state).
                set pin [dict get $g related_pin]
                set fpass 1
                foreach {pv lvl} [list 1 [dict get $r after_rise] 0 [dict get $r after_fall]] {
                    set want [::wovel::arcs::eval_expr $ftree [dict merge $st [dict create $pin $pv]]]
                    set got [Level $lvl $vdd]
                    if {$got ne $want} { set fpass 0 }
                }
                if {!$fpass} { set fok 0 }
                lappend sts [dict create side $st simulated $sim after_rise [dict get $r after_rise] \
                    after_fall [dict get $r after_fall] pass $pass function_pass $fpass]
                if {$si == 0} {
                    dict set arcs $c $key [dict create pin [dict get $g related_pin] out [dict get $v output] \
                        sense $sim side $st when [expr {[dict exists $g when] ? [dict get $g when] : ""}] pin_sense $sim]
                }
                incr si
            }
            # sdf_cond, where written, must name the same state as the when (SDF: A==1'b1&&B==1'b0).
            set sdf [expr {[dict exists $g sdf_cond] ? [dict get $g sdf_cond] : ""}]
            set sdfpass 1
            if {$sdf ne ""} {
                set sdfpass [expr {[SdfState $sdf] eq [lsort -stride 2 [lindex [dict get $g states] 0]] && [llength [dict get $g states]] == 1}]
                if {!$sdfpass} { set ok 0 }
            }
            dict set sense $c $key [dict create pass $ok timing_sense $wsense function_sense [dict get $g fsense] \
                when [expr {[dict exists $g when] ? [dict get $g when] : ""}] sdf_cond $sdf sdf_cond_pass $sdfpass \
                function_pass $fok states $sts problem ""]
        }
        # Capacitances: the instance of the pin's first group (or its own instance).
        foreach p [dict get $v inputs] {
            set idx ""
            foreach g [dict get $v groups] {
                if {[dict get $g related_pin] eq $p && [dict get $g problem] eq ""} {
                    set idx [dict get $instof $c [dict get $g key] 0]
                    break
                }
            }
            if {$idx eq ""} { set idx [dict get $instof $c "pin $p" 0] }
            set r [lindex $res $idx]
            set pd [dict get $v cell pins $p]
            set rc [expr {[dict get $r cap_rise]}]
            set fc [expr {[dict get $r cap_fall]}]
            set d [dict create second_rise_pf $rc second_fall_pf $fc \
                side [side_text [dict get [lindex [dict get $pininsts $c] $idx] side]] pass 1]
            foreach {attr ref} [list capacitance [expr {($rc + $fc) / 2.0}] rise_capacitance $rc fall_capacitance $fc] {
                if {![dict exists $pd $attr]} {
                    dict set d $attr [dict create pass 0 problem "not written"]
                    dict set d pass 0
                    continue
                }
                set lib [expr {[dict get $pd $attr] * $cp}]
                set gt [cap_gate $lib $ref]
                dict set d $attr [dict merge $gt [dict create lib_pf $lib second_pf $ref]]
                if {![dict get $gt pass]} { dict set d pass 0 }
            }
            dict set caps $c $p $d
        }
    }

    # ---- Check 2 (and the direct run of check 3's max corner): every point of every arc in one
    # pool of direct runs (tcl/wovel/direct.tcl: a deck and a measurement of their own, in the
    # written library's units and conventions).
    set check2 [dict create]
    set maxchk [dict create]
    set items {}
    set plan [dict create]
    dict for {c v} $views {
        set od [dict get $v cell pins [dict get $v output]]
        foreach g [dict get $v groups] {
            set key [dict get $g key]
            set entry [dict create pass 0 problem "" kinds {} points 0]
            if {![dict exists $arcs $c $key]} {
                dict set entry problem "no state to run: [dict get $g problem]"
                dict set check2 $c $key $entry
                continue
            }
            set a [dict get $arcs $c $key]
            dict set entry arc $a
            if {[dict get $a sense] eq "none"} {
                dict set entry problem "the output does not follow [dict get $a pin] under [side_text [dict get $a side]]: no delay to measure"
                dict set check2 $c $key $entry
                continue
            }
            set tbl [dict get $g tables]
            set missing {}
            foreach k $kinds { if {![dict exists $tbl $k]} { lappend missing $k } }
            if {[llength $missing]} {
                dict set entry problem "tables missing: [join $missing {, }]"
                dict set check2 $c $key $entry
                continue
            }
            set t1 [dict get $tbl cell_rise]
            set pts [points [dict get $t1 index_1] [dict get $t1 index_2] "$family $c $key"]
            set bad {}
            foreach p $pts {
                set tr [expr {[lindex $p 0] * $tn}]
                if {$tr < $t_floor_ns} { lappend bad "input transition [format %.4g $tr] ns at index_1 [format %.4g [lindex $p 0]]" }
            }
            if {[llength $bad]} {
                dict set entry problem "points below the $t_floor_ns ns floor of a direct run (time_unit?): [join [lrange $bad 0 2] {; }]"
                dict set check2 $c $key $entry
                continue
            }
            # The max corner: max_transition of the pin, max_capacitance of the output.
            set pd [dict get $v cell pins [dict get $a pin]]
            set maxt [expr {[dict exists $pd max_transition] ? [dict get $pd max_transition] : ""}]
            set maxc [expr {[dict exists $od max_capacitance] ? [dict get $od max_capacitance] : ""}]
            set first [llength $items]
            foreach p $pts { lappend items [list $family $c $a [lindex $p 0] [lindex $p 1]] }
            if {$maxt ne "" && $maxc ne ""} { lappend items [list $family $c $a $maxt $maxc] }
            dict set plan $c $key [dict create entry $entry pts $pts first $first maxt $maxt maxc $maxc tables $tbl]
        }
    }
    set rs [expr {[llength $items] ? [::wovel::direct::run $items $wu -rundir [file join $rundir direct] -workers $workers] : {}}]
    dict for {c byg} $plan {
        dict for {key pl} $byg {
            set entry [dict get $pl entry]
            set pts [dict get $pl pts]
            set first [dict get $pl first]
            set tbl [dict get $pl tables]
            set mine [lrange $rs $first [expr {$first + [llength $pts] - 1}]]
            set kres [dict create]
            set pass 1
            foreach kind $kinds {
                set tb [dict get $tbl $kind]
                set w ""
                set kp 1
                foreach p $pts r $mine {
                    lassign $p x y how
                    set lib [expr {[interp $tb $x $y] * $tn}]
                    set sim [expr {[dict get $r $kind] * $tn}]
                    set gt [table_gate $lib $sim]
                    if {![dict get $gt pass]} { set kp 0 }
                    if {$w eq "" || [dict get $gt ratio] > [dict get $w ratio]} {
                        set w [dict merge $gt [dict create lib $lib sim $sim transition [expr {$x * $tn}] load_pf [expr {$y * $cp}] how $how]]
                    }
                }
                dict set kres $kind [dict create pass $kp worst $w]
                if {!$kp} { set pass 0 }
            }
            dict set entry kinds $kres
            dict set entry points [llength $pts]
            dict set entry pass $pass
            dict set check2 $c $key $entry
            # Check 3, max corner.
            set maxt [dict get $pl maxt]
            set maxc [dict get $pl maxc]
            set a [dict get $entry arc]
            set m [dict create pass 0]
            if {$maxt eq "" || $maxc eq ""} {
                dict set m problem "[expr {$maxt eq "" ? "max_transition on [dict get $a pin]" : "max_capacitance on [dict get $views $c output]"}] not written"
            } else {
                set r [lindex $rs [expr {$first + [llength $pts]}]]
                set mt [expr {$maxt * $tn}]
                set gt [maxtran_gate [list [expr {[dict get $r rise_transition] * $tn}] \
                    [expr {[dict get $r fall_transition] * $tn}]] $mt]
                set outt [dict get $gt out]
                # The axes the attributes stand for: largest index_1 / index_2 of the group.
                set t1 [dict get $tbl cell_rise]
                set ax1 [tcl::mathfunc::max {*}[dict get $t1 index_1]]
                set ax2 [tcl::mathfunc::max {*}[dict get $t1 index_2]]
                set g1 [axis_gate $maxt $ax1]
                set g2 [axis_gate $maxc $ax2]
                set m [dict create pass [expr {[dict get $gt pass] && [dict get $g1 pass] && [dict get $g2 pass]}] \
                    max_transition_ns $mt max_capacitance_pf [expr {$maxc * $cp}] output_transition_ns $outt \
                    ratio [dict get $gt ratio] low [dict get $gt low] high [dict get $gt high] \
                    max_transition_vs_index_1 [dict get $g1 rel] max_capacitance_vs_index_2 [dict get $g2 rel] \
                    axis_pass [expr {[dict get $g1 pass] && [dict get $g2 pass]}] range_pass [dict get $gt pass]]
            }
            dict set maxchk $c $key $m
        }
    }

    # ---- Check 4: the shipped tables.
    set shipped [dict get $o -shipped]
    if {$shipped eq ""} { set shipped [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]] }
    lassign [read_library $shipped $family [dict keys $views]] su sviews
    set c4 [check4 $views $wu $sviews $su]

    # ---- Gates.
    # Pin directions and pg_pins of the written cells against the netlist and the cell LEF.
    set pc [::wovel::cells::pair_check -lib $family -cells [dict keys $views] -liberty [list $family $libfile]]
    set area [check_area $views $family]
    set pinprobs {}
    foreach row [dict get $pc rows] { foreach p [dict get $row problems] { lappend pinprobs "[dict get $row cell]: $p" } }
    set gates [dict create check2 1 check3_sense 1 check3_function 1 check3_pins [expr {![llength $pinprobs]}] \
        check3_caps 1 check3_max 1 check3_area 1 check4 1]
    dict for {c e} $area { if {![dict get $e pass]} { dict set gates check3_area 0 } }
    dict for {c x} $sense { dict for {k e} $x { if {[dict exists $e function_pass] && ![dict get $e function_pass]} { dict set gates check3_function 0 } } }
    dict for {c x} $check2 { dict for {k e} $x { if {![dict get $e pass]} { dict set gates check2 0 } } }
    dict for {c x} $sense { dict for {k e} $x { if {![dict get $e pass]} { dict set gates check3_sense 0 } } }
    dict for {c x} $caps { dict for {k e} $x { if {![dict get $e pass]} { dict set gates check3_caps 0 } } }
    dict for {c x} $maxchk { dict for {k e} $x { if {![dict get $e pass]} { dict set gates check3_max 0 } } }
    dict for {k e} [dict get $c4 kinds] { if {![dict get $e pass]} { dict set gates check4 0 } }
    # pass: every gate. The kit median (check 4) is an accuracy gate: a miss fails, it is no
    # figure to list; the characterisation left out the cells whose own tables miss it.
    set pass 1
    dict for {k v} $gates { if {!$v} { set pass 0 } }
    lassign [DirectCpu [file join $rundir direct]] dd dc
    set result [dict create library $libfile family $family cells [dict keys $views] units $wu \
        grids [Grids $views] check2 $check2 \
        check3 [dict create sense $sense caps $caps max $maxchk pins $pinprobs area $area] check4 $c4 gates $gates pass $pass \
        decks [expr {$decks + $dd}] cpu_s [expr {$cpu + $dc}] wall_s [expr {([clock milliseconds] - $t0) / 1e3}] \
        rundir $rundir]
    if {[dict get $o -report] ne ""} {
        ::wovel::write_atomic [dict get $o -report] [report_text [list $result]]
    }
    return $result
}

# 1, 0 or "" (between) for an output level.
proc ::wovel::libcheck::Level {v vdd} {
    variable hi_frac
    variable lo_frac
    if {$v >= $hi_frac * $vdd} { return 1 }
    if {$v <= $lo_frac * $vdd} { return 0 }
    return ""
}

# The side state an sdf_cond names, as a dict sorted by pin; "" when it is not a conjunction of
# PIN==1'b0|1 terms.
proc ::wovel::libcheck::SdfState {text} {
    set d [dict create]
    foreach t [split [string map {&& \x01} $text] \x01] {
        if {![regexp {^\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'[bB]([01])\s*\)?\s*$} $t -> p v]} { return "" }
        dict set d $p $v
    }
    lsort -stride 2 $d
}

# Middle load (pF) of a group's cell_rise table (the characterisation's capacitance point).
proc ::wovel::libcheck::MidLoad {g cp} {
    if {[dict exists $g tables cell_rise index_2]} {
        set a [dict get $g tables cell_rise index_2]
        return [format %.6g [expr {[lindex $a [expr {[llength $a] / 2}]] * $cp}]]
    }
    return 0.001
}

# Grids per cell: the first group's index_1 and index_2 (library units).
proc ::wovel::libcheck::Grids {views} {
    set out [dict create]
    dict for {c v} $views {
        set g [lindex [dict get $v groups] 0]
        if {[dict exists $g tables cell_rise]} {
            dict set out $c [dict create index_1 [dict get $g tables cell_rise index_1] index_2 [dict get $g tables cell_rise index_2]]
        }
    }
    return $out
}

# Decks and CPU seconds (GNU time) of every log in the direct runs' folder.
proc ::wovel::libcheck::DirectCpu {dir} {
    set n 0
    set cpu 0.0
    foreach f [glob -nocomplain -directory [file join $dir decks] *.log] {
        incr n
        set cpu [expr {$cpu + [::wovel::bench::CpuSeconds [::wovel::read_file $f]]}]
    }
    return [list $n $cpu]
}

# --------------------------------------------------------------------------------------------
# Report (reports/liberty.md)

proc ::wovel::libcheck::Pct {x} { format %+.2f%% [expr {100.0 * $x}] }
proc ::wovel::libcheck::Ps {x} { format %.2f [expr {1000.0 * $x}] }
proc ::wovel::libcheck::Ok {b} { expr {$b ? "pass" : "**FAIL**"} }

# Markdown report of RESULTS (a list of ::wovel::libcheck::run results, one per library).
proc ::wovel::libcheck::report_text {results} {
    variable kinds
    variable limit
    variable r_ohm
    variable refs_ff
    variable pin_cap_note
    set L {}
    lappend L "# Written Liberty libraries: checks 2-4 (issue 8)" ""
    lappend L "Corner [dict get $::wovel::config::corner name] ([dict get $::wovel::config::corner vdd] V, [dict get $::wovel::config::corner temperature] C). Every reference value is a project ngspice run (the area's: the kit's cell LEF); the shipped Liberty is read only for check 4."
    lappend L "Limits: check 2 |lib - sim| <= max([expr {100 * [dict get $limit table rel]}] %, [expr {1000 * [dict get $limit table abs]}] ps) per table type and arc;\
        check 3 capacitances [dict get $limit cap low]-[dict get $limit cap high] x the second method ($pin_cap_note),\
        largest output transition at (max_transition, max_capacitance) within [dict get $limit max_transition low]-[dict get $limit max_transition high] x max_transition,\
        area within [dict get $limit area] (W + H) + [dict get $limit area]^2 um2 of the cell LEF's SIZE W x H;\
        check 4 median |error| <= [expr {100 * [dict get $limit median]}] % per table type and library." ""
    foreach r $results {
        set fam [dict get $r family]
        lappend L "## $fam: [file tail [dict get $r library]]" ""
        set verdict [expr {[dict get $r pass] ? "pass" : "**FAIL**"}]
        lappend L "Verdict: $verdict ([join [lmap {k v} [dict get $r gates] {string cat $k " " [Ok $v]}] {, }]).\
            [dict get $r decks] decks, [format %.0f [dict get $r cpu_s]] s ngspice CPU (their logs), [format %.0f [dict get $r wall_s]] s wall for this run (decks already done in the run folder are read, not rerun)."
        set gl {}
        dict for {c g} [dict get $r grids] {
            lappend gl "$c [llength [dict get $g index_1]]x[llength [dict get $g index_2]] ([format %.4g [lindex [dict get $g index_1] 0]]-[format %.4g [lindex [dict get $g index_1] end]] ns, [format %.4g [lindex [dict get $g index_2] 0]]-[format %.4g [lindex [dict get $g index_2] end]] pF)"
        }
        lappend L "Grids (library units): [join $gl {; }]." ""
        lappend L "### Check 2: direct runs off the grid (worst per cell and table type)" ""
        lappend L "| cell | arcs | points | [join $kinds { | }] |" "|---|---|---|[string repeat ---| [llength $kinds]]"
        dict for {c groups} [dict get $r check2] {
            set n 0
            set npts 0
            set worst [dict create]
            set probs {}
            dict for {k e} $groups {
                incr n
                incr npts [dict get $e points]
                if {[dict get $e problem] ne ""} { lappend probs "$k: [dict get $e problem]"; continue }
                foreach kind $kinds {
                    set w [dict get $e kinds $kind worst]
                    if {![dict exists $worst $kind] || [dict get $w ratio] > [dict get $worst $kind ratio]} {
                        dict set worst $kind [dict merge $w [dict create group $k kpass [dict get $e kinds $kind pass]]]
                    }
                }
            }
            set cols {}
            foreach kind $kinds {
                if {![dict exists $worst $kind]} { lappend cols "-"; continue }
                set w [dict get $worst $kind]
                lappend cols "[Pct [dict get $w rel]] ([Ps [dict get $w err]] ps, [dict get $w group] at [format %.4g [dict get $w transition]] ns/[format %.4g [dict get $w load_pf]] pF) [Ok [dict get $w pass]]"
            }
            lappend L "| $c | $n | $npts | [join $cols { | }] |"
            foreach p $probs { lappend L "| $c | | | **FAIL** $p |" }
        }
        lappend L "" "### Check 3" ""
        set bad {}
        set nsense 0
        dict for {c groups} [dict get $r check3 sense] {
            dict for {k e} $groups {
                incr nsense
                if {![dict get $e pass]} {
                    if {[dict get $e problem] ne ""} {
                        lappend bad "$c $k: [dict get $e problem]"
                    } elseif {![dict get $e sdf_cond_pass]} {
                        lappend bad "$c $k: sdf_cond \"[dict get $e sdf_cond]\" does not name the when's state [side_text [dict get [lindex [dict get $e states] 0] side]]"
                    } else {
                        foreach s [dict get $e states] {
                            if {[dict get $s pass]} continue
                            lappend bad "$c $k: written [dict get $e timing_sense], simulated [dict get $s simulated] under [side_text [dict get $s side]] (output [format %.3f [dict get $s after_rise]] V after the pin rises, [format %.3f [dict get $s after_fall]] V after it falls)"
                        }
                    }
                }
            }
        }
        lappend L "timing_sense, when and sdf_cond: $nsense groups, [expr {[llength $bad] ? "[llength $bad] failed" : "all agree with the simulated direction"}];\
            function at the simulated rows [Ok [dict get $r gates check3_function]]; pin directions and pg_pins against the netlist and LEF [Ok [dict get $r gates check3_pins]]."
        foreach p [dict get $r check3 pins] { lappend L "- **FAIL** $p" }
        foreach b $bad { lappend L "- **FAIL** $b" }
        lappend L "" "Pin capacitance, written (charge method) against the second method (R = [format %.0f [expr {$r_ohm / 1e3}]] kohm step against [llength $refs_ff] reference capacitors):" ""
        lappend L "| cell | pin | rise_capacitance lib / second (pF) | fall_capacitance | capacitance | verdict |" "|---|---|---|---|---|---|"
        dict for {c pins} [dict get $r check3 caps] {
            dict for {p d} $pins {
                set cols {}
                foreach a {rise_capacitance fall_capacitance capacitance} {
                    set x [dict get $d $a]
                    if {[dict exists $x problem]} { lappend cols [dict get $x problem]; continue }
                    lappend cols "[format %.5f [dict get $x lib_pf]] / [format %.5f [dict get $x second_pf]] ([Pct [dict get $x rel]])"
                }
                lappend L "| $c | $p | [join $cols { | }] | [Ok [dict get $d pass]] |"
            }
        }
        set mr {}
        dict for {c groups} [dict get $r check3 max] {
            dict for {k m} $groups {
                if {[dict exists $m problem]} { lappend mr "**FAIL** $c $k: [dict get $m problem]"; continue }
                lappend mr [list $c $k $m]
            }
        }
        set lo Inf; set hi 0; set axbad {}; set wlo ""; set whi ""
        foreach x $mr {
            if {[llength $x] != 3} { lappend L "- $x"; continue }
            lassign $x c k m
            if {[dict get $m ratio] < $lo} { set lo [dict get $m ratio]; set wlo "$c $k" }
            if {[dict get $m ratio] > $hi} { set hi [dict get $m ratio]; set whi "$c $k" }
            if {![dict get $m axis_pass]} { lappend axbad "$c $k" }
        }
        if {$lo ne "Inf"} {
            lappend L "" "max_capacitance / max_transition: largest output transition of a direct run at (max_transition, max_capacitance) = [format %.3f $lo] ($wlo) to [format %.3f $hi] ($whi) x max_transition [Ok [dict get $r gates check3_max]];\
                attributes equal to the largest table index: [expr {[llength $axbad] ? "**FAIL** [join $axbad {, }]" : "all"}]."
        }
        set abad {}
        set aworst ""
        dict for {c e} [dict get $r check3 area] {
            if {[dict exists $e problem]} { lappend abad "$c: [dict get $e problem]"; continue }
            if {![dict get $e pass]} {
                lappend abad "$c: area [dict get $e area] um2, LEF SIZE [dict get $e w] x [dict get $e h] = [format %.6g [dict get $e lef_area]] um2"
            }
            if {$aworst eq "" || abs([dict get $e err]) / [dict get $e limit] > [lindex $aworst 1]} {
                set aworst [list $c [expr {abs([dict get $e err]) / [dict get $e limit]}]]
            }
        }
        lappend L "" "area against the cell LEF's SIZE W x H: [dict size [dict get $r check3 area]] cells,\
            [expr {$aworst eq "" ? "none compared" : "worst |error| [format %.2f [lindex $aworst 1]] of the limit ([lindex $aworst 0])"}] [Ok [dict get $r gates check3_area]]."
        foreach b $abad { lappend L "- **FAIL** $b" }
        lappend L "" "### Check 4: against the shipped tables (written grid points inside the shipped grid)" ""
        lappend L "| table | median abs error | points | worst point | verdict |" "|---|---|---|---|---|"
        dict for {kind e} [dict get $r check4 kinds] {
            set w [dict get $e worst]
            set wt [expr {[dict size $w] ? "[Pct [dict get $w rel]]: [dict get $w cell] [dict get $w group] at [format %.4g [dict get $w transition_ns]] ns/[format %.4g [dict get $w load_pf]] pF ([Ps [dict get $w written_ns]] vs [Ps [dict get $w shipped_ns]] ps)" : "-"}]
            lappend L "| $kind | [format %.1f%% [expr {100 * [dict get $e median]}]] | [dict get $e n] | $wt | [Ok [dict get $e pass]] |"
        }
        lappend L "" "Per cell (median abs error): " ""
        lappend L "| cell | [join $kinds { | }] | worst point |" "|---|[string repeat ---| [llength $kinds]]---|"
        dict for {c ks} [dict get $r check4 cells] {
            set w [dict get $r check4 cell_worst $c]
            lappend L "| $c | [join [lmap k $kinds {expr {[dict exists $ks $k] ? [format %.1f%% [expr {100 * [dict get $ks $k median]}]] : "-"}}] { | }] |\
                [Pct [dict get $w rel]] [dict get $w kind] [dict get $w group] at [format %.4g [dict get $w transition_ns]] ns/[format %.4g [dict get $w load_pf]] pF |"
        }
        foreach u [dict get $r check4 unmatched] { lappend L "- not compared: $u" }
        lappend L ""
    }
    set rows [unmet_rows $results]
    if {[llength $rows]} {
        lappend L "### UNMET rows: cells the characterisation left out (their tables miss the kit median)" "" \
            $::wovel::unmet::header "|---|---|---|---|" {*}$rows ""
    }
    return [join $L \n]
}

# UNMET.md rows of RESULTS: the cells the characterisation of each library left out, from the
# characterisation's report beside it (characterize -report, LIB.json); none without one.
proc ::wovel::libcheck::unmet_rows {results} {
    set rows {}
    foreach r $results {
        set js [file rootname [dict get $r library]].json
        if {[file readable $js]} { lappend rows {*}[::wovel::char::unmet_rows $js] }
    }
    return $rows
}

# ::wovel::libcheck::run_libraries {FAMILY LIBFILE ...} ?-rundir DIR? ?-workers N? ?-report F?
#     ?-cells LIST?
# Checks 2-4 of several written libraries (each in its own run folder DIR/FAMILY) and, with
# -report, one markdown report of all (reports/liberty.md), its UNMET rows included. Returns
# dict pass 0|1 results {FAMILY RESULT ...} unmet {ROW ...}.
proc ::wovel::libcheck::run_libraries {libs args} {
    set o [::wovel::options [dict create -rundir "" -workers 3 -report "" -cells {}] $args {WOVEL LIBCHECK USAGE}]
    ::wovel::check_out_files [list -report [dict get $o -report]] [LibraryInputs $libs] {WOVEL LIBCHECK USAGE}
    set rundir [dict get $o -rundir]
    if {$rundir eq ""} { set rundir [file join [::wovel::bench::TempDir] wovel_libcheck_[pid]_[clock milliseconds]] }
    set results {}
    set out [dict create]
    set pass 1
    foreach {fam lib} $libs {
        set r [run $lib $fam -cells [dict get $o -cells] -rundir [file join $rundir $fam] -workers [dict get $o -workers]]
        lappend results $r
        dict set out $fam $r
        if {![dict get $r pass]} { set pass 0 }
    }
    if {[dict get $o -report] ne ""} {
        ::wovel::write_atomic [dict get $o -report] [report_text $results]
    }
    dict create pass $pass results $out unmet [unmet_rows $results]
}

# The libraries {FAMILY LIB ...} as the inputs a report must not overwrite (check_out_files).
proc ::wovel::libcheck::LibraryInputs {libs} {
    concat {*}[lmap {fam lib} $libs {list "-$fam library" $lib}]
}

# Command line: ARGS = -hd LIB and/or -hdll LIB, ?-cells LIST? ?-rundir DIR? ?-workers N?
# ?-report F.md? ?-unmet DIR?. Prints one line per library (its gates) and the UNMET rows (the
# cells the characterisation left out), which -unmet also writes to DIR/liberty.rows; returns
# the exit status: 1 when any gate of checks 1-5 fails.
proc ::wovel::libcheck::cli {args} {
    set a [::wovel::options [dict create -hd "" -hdll "" -cells {} -rundir "" -workers 3 -report "" -unmet ""] $args {WOVEL LIBCHECK USAGE}]
    set libs {}
    foreach fam {hd hdll} { if {[dict get $a -$fam] ne ""} { lappend libs $fam [dict get $a -$fam] } }
    set o [list -cells [dict get $a -cells] -workers [dict get $a -workers]]
    if {[dict get $a -rundir] ne ""} { lappend o -rundir [dict get $a -rundir] }
    if {[dict get $a -report] ne ""} { set report [dict get $a -report] }
    if {![llength $libs]} {
        return -code error -errorcode {WOVEL LIBCHECK USAGE} "libcheck needs -hd LIB and/or -hdll LIB"
    }
    set unmet [dict get $a -unmet]
    ::wovel::check_out_files [list -report [dict get $a -report] -unmet [expr {$unmet eq "" ? "" : [file join $unmet liberty.rows]}]] \
        [LibraryInputs $libs] {WOVEL LIBCHECK USAGE}
    set r [run_libraries $libs {*}$o]
    # Checks 1 and 5 (tcl/wovel/paths.tcl): Yosys maps the project's adder onto each library,
    # sta times it, and its three worst paths per transition are simulated in ngspice.
    set md "\n## Checks 1 and 5: mapping, sta and whole timed paths\n\n"
    set paths_ok 1
    set workers [expr {[dict exists $o -workers] ? [dict get $o -workers] : 3}]
    set rundir [expr {[dict exists $o -rundir] ? [dict get $o -rundir] : [file join [::wovel::bench::TempDir] wovel_libcheck_[pid]]}]
    foreach {fam lib} $libs {
        set pr [::wovel::paths::run $lib $fam -rundir [file join $rundir paths_$fam] -workers [expr {min(3, $workers)}]]
        if {![dict get $pr pass]} { set paths_ok 0 }
        append md [::wovel::paths::report_md $pr] "\n"
        puts [format "paths %s: %s" $fam [expr {[dict get $pr pass] ? "pass" : "FAIL"}]]
    }
    # The characterisation's own report (characterize -report), where it sits beside a library.
    set chars ""
    foreach {fam lib} $libs {
        set js [file rootname $lib].json
        if {![file readable $js]} continue
        package require json
        set d [json::json2dict [::wovel::read_file $js]]
        append chars [format "- %s (%s): grid %s (input transitions x loads), %d decks, %.0f s ngspice CPU, %.0f s wall.\n" \
            [file tail $lib] $fam [dict get $d grid] [dict get $d decks] [dict get $d cpu_s] [dict get $d wall_s]]
    }
    if {$chars ne ""} { set chars "\n## Characterisation (bin/wovel characterize)\n\n$chars" }
    if {[info exists report]} {
        ::wovel::write_atomic $report "[report_text [dict values [dict get $r results]]]$chars$md"
    }
    if {!$paths_ok} { dict set r pass 0 }
    dict for {fam x} [dict get $r results] {
        puts [format "libcheck %s: %s (%s); %d decks, %.0f s ngspice CPU, %.0f s wall" $fam \
            [expr {[dict get $x pass] ? "pass" : "FAIL"}] \
            [join [lmap {k v} [dict get $x gates] {string cat $k = $v}] {, }] [dict get $x decks] [dict get $x cpu_s] [dict get $x wall_s]]
    }
    foreach row [dict get $r unmet] { puts "UNMET $row" }
    if {[dict get $a -unmet] ne ""} { ::wovel::unmet::write liberty [dict get $r unmet] [dict get $a -unmet] }
    expr {[dict get $r pass] ? 0 : 1}
}
