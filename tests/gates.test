# Guards the sign-off gates themselves: for every gate, a value just inside its limit passes and
# a value just past it fails, on each side (over, under), each kind (delay, slew, wire delay,
# moment order, passivity ratio, crossings, noise, overshoot) and each edge (rise, fall), and the
# failure names the sink, edge and kind it touches; the 10 mV floor of noise and overshoot and
# the 1e-6 floor of the moment and Elmore gates (zero moments of quiet lines) likewise. A gate that lets a just-past value through, or blames another
# arc, fails here.
package require tcltest
namespace import ::tcltest::*
package require wovel

# A full-net result with two sinks; delays large enough that the relative limit governs.
set full [dict create \
    s1 {rise {delay 200e-12 slew 150e-12} fall {delay 180e-12 slew 120e-12}} \
    s2 {rise {delay 400e-12 slew 300e-12} fall {delay 350e-12 slew 260e-12}}]

proc bump {d sink edge kind factor} {
    dict set d $sink $edge $kind [expr {[dict get $d $sink $edge $kind] * $factor}]
    return $d
}
proc summary {res} {
    lmap v [dict get $res violations] {
        list [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side]
    }
}

set n 0
foreach edge {rise fall} {
    foreach kind {delay slew} {
        foreach {side factor} {over 1.0501 under 0.9499} {
            test delay-gate-[incr n] "reduced_vs_full $kind $edge just past the limit, $side" -body {
                summary [::wovel::gate::delay {net t family hd transition 0.2} $full [bump $full s2 $edge $kind $factor]]
            } -result [list [list s2 $edge $kind $side]]
        }
        foreach factor {1.0499 0.9501} {
            test delay-gate-[incr n] "reduced_vs_full $kind $edge just inside the limit" -body {
                summary [::wovel::gate::delay {net t} $full [bump $full s2 $edge $kind $factor]]
            } -result {}
        }
    }
}

# The 2 ps floor: 5 % of 20 ps is 1 ps, so 2 ps is allowed and just over 2 ps is not.
set small {s1 {rise {delay 20e-12 slew 20e-12} fall {delay 20e-12 slew 20e-12}}}
foreach {name val result} {floor-over 22.01e-12 {{s1 fall slew over}} floor-under 17.99e-12 {{s1 fall slew under}} floor-in 21.99e-12 {}} {
    test delay-gate-$name "2 ps absolute floor" -body {
        set r $small
        dict set r s1 fall slew $val
        summary [::wovel::gate::delay {net t} $small $r]
    } -result $result
}

# OpenSTA wire delay against the full ngspice run: 10 % or 2 ps.
set spice_wire {s1 {rise 60e-12 fall 55e-12} s3 {rise 170e-12 fall 160e-12}}
set n 0
foreach edge {rise fall} {
    foreach {side factor pass} {over 1.1001 0 under 0.8999 0 over 1.0999 1 under 0.9001 1} {
        test sta-gate-[incr n] "sta_wire_vs_spice $edge $side factor $factor" -body {
            set s $spice_wire
            dict set s s3 $edge [expr {[dict get $s s3 $edge] * $factor}]
            summary [::wovel::gate::sta_wire {net t family hdll} $spice_wire $s]
        } -result [expr {$pass ? {} : [list [list s3 $edge wire_delay $side]]}]
    }
}

# Moments: 1 % on every claimed order, named by order and sink.
set rep [dict create net t sinks [list \
    [dict create pin a moments {original {-1e-11 2e-22 -4e-33} reduced {-1e-11 2e-22 -4e-33}}] \
    [dict create pin b moments {original {-3e-11 9e-22 -2e-32} reduced {-3e-11 9e-22 -2e-32}}]]]
set n 0
foreach k {1 2 3} {
    foreach {side factor pass} {over 1.0101 0 under 0.9899 0 over 1.0099 1 under 0.9901 1} {
        test moment-gate-[incr n] "moment m$k $side factor $factor at sink b" -body {
            set r $rep
            set sinks [dict get $r sinks]
            set sb [lindex $sinks 1]
            set red [dict get $sb moments reduced]
            lset red [expr {$k - 1}] [expr {[lindex $red [expr {$k - 1}]] * $factor}]
            dict set sb moments reduced $red
            lset sinks 1 $sb
            dict set r sinks $sinks
            lmap v [dict get [::wovel::gate::moments $r] violations] {list [dict get $v sink] [dict get $v kind]}
        } -result [expr {$pass ? {} : [list [list b m$k]]}]
    }
}

# Elmore against an independent reference, same 1 %.
test elmore-ref-gate-1 {a reference 0.98 % away passes} -body {
    set r [dict create net t sinks [list [dict create pin a elmore {original 1e-11}] [dict create pin b elmore {original 2e-11}]]]
    lmap v [dict get [::wovel::gate::elmore_reference $r {a 1e-11 b 2.0198e-11} ngspice_ac] violations] {dict get $v sink}
} -result {}
test elmore-ref-gate-2 {a reference 1.01 % away fails on that sink only} -body {
    set r [dict create net t sinks [list [dict create pin a elmore {original 1e-11}] [dict create pin b elmore {original 2e-11}]]]
    lmap v [dict get [::wovel::gate::elmore_reference $r {a 1e-11 b 1.98e-11} ngspice_ac] violations] {dict get $v sink}
} -result {b}

# Noise and overshoot: max(5 %, 10 mV). 300 mV: the relative limit governs (15 mV); 50 mV: the
# 10 mV floor governs.
set vfull [dict create q1 {rise 0.300 fall 0.050}]
foreach {name edge dv pass} {
    rel-past    rise  0.0152 0    rel-inside   rise -0.0148 1
    floor-past  fall  0.0102 0    floor-inside fall -0.0098 1
} {
    test noise-gate-$name "noise $name on the $edge edge" -body {
        set red $vfull
        dict set red q1 $edge [expr {[dict get $vfull q1 $edge] + $dv}]
        lmap v [dict get [::wovel::gate::signal noise {} $vfull $red] violations] {list [dict get $v sink] [dict get $v edge] [dict get $v kind]}
    } -result [expr {$pass ? {} : [list [list q1 $edge noise]]}]
}
test overshoot-gate-1 {overshoot: 0 V against 10.2 mV fails, against 9.8 mV passes, at that sink and edge} -body {
    set f [dict create s1 {rise {delay 1e-10 slew 1e-10 overshoot 0.0} fall {delay 1e-10 slew 1e-10 overshoot 0.0}}]
    set out {}
    foreach d {0.0102 0.0098} {
        set r $f
        dict set r s1 fall overshoot $d
        lappend out [lmap v [dict get [::wovel::gate::signal overshoot {} $f $r] violations] {list [dict get $v sink] [dict get $v edge] [dict get $v kind]}]
    }
    set out
} -result {{{s1 fall overshoot}} {}}

# Zero moments (a quiet line's m1 that is 0 by structure) are held to 1e-6 of the net's largest
# of that order, not to 1 % of zero; real ones keep their 1 %. The same floor for the Elmore
# reference gate.
test moment-gate-zero-1 {a zero moment: 0.99e-6 of the largest passes, 1.01e-6 fails} -body {
    set out {}
    foreach {val} {0.99e-17 1.01e-17} {
        set r [dict create net t sinks [list \
            [dict create pin a moments {original {-1e-11} reduced {-1e-11}}] \
            [dict create pin z moments [list original {-3e-38} reduced [list $val]]]]]
        lappend out [lmap v [dict get [::wovel::gate::moments $r] violations] {list [dict get $v sink] [dict get $v kind]}]
    }
    set out
} -result {{} {{z m1}}}
test moment-gate-zero-2 {a small true moment (1e-4 of the largest) keeps its own 1 %} -body {
    set r [dict create net t sinks [list \
        [dict create pin a moments {original {-1e-11} reduced {-1e-11}}] \
        [dict create pin z moments {original {-1e-15} reduced {-1.02e-15}}]]]
    lmap v [dict get [::wovel::gate::moments $r] violations] {list [dict get $v sink] [dict get $v kind]}
} -result {{z m1}}
test elmore-ref-gate-zero {a zero Elmore against a reference: 1e-6 of the largest Elmore} -body {
    set r [dict create net t sinks [list [dict create pin a elmore {original 1e-11 reduced 1e-11}] \
        [dict create pin z elmore {original 0.0 reduced 1e-20}]]]
    list [lmap v [dict get [::wovel::gate::elmore_reference $r {a 1e-11 z 0.99e-17} ngspice_ac] violations] {dict get $v sink}] \
        [lmap v [dict get [::wovel::gate::elmore_reference $r {a 1e-11 z 1.01e-17} ngspice_ac] violations] {dict get $v sink}]
} -result {{} z}

# Passivity: ratio just below -1e-9 fails, just above passes; one crossing fails.
foreach {name ratio nx result} {
    ratio-under -1.01e-9 0 {re_y_ratio}
    ratio-in    -0.99e-9 0 {}
    crossing    1e-3     1 {crossings}
} {
    test passivity-gate-$name "passivity $name" -body {
        lmap v [dict get [::wovel::gate::passivity t [dict create re_y_ratio $ratio crossings $nx]] violations] {dict get $v kind}
    } -result $result
}


# The passivity gate on real decks through the kernel: a two-pin RC net with a small negative
# conductance to ground sized so that the Re(Y) ratio lands just past / just inside -1e-9
# (the ratio is linear in that conductance to first order; the scale is measured, not assumed),
# and a net with one true crossing (1 kohm to ground, -500 ohm to a 10 fF node).
proc leaky_deck {dir name g} {
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts $f "* two pins, a negative leak of [format %.6g $g] S at pin a"
    puts $f ".subckt $name a b\nR1 a b 1k\nC1 a 0 10f\nC2 b 0 10f\nR2 a 0 [format %.17g [expr {-1.0 / $g}]]\n.ends"
    close $f
    return $path
}
proc deck_passivity {path} {
    set net [::wovel::read_net $path -allow_negative 1]
    ::wovelkern::passivity [dict get $net handle]
}
test passivity-deck-1 {a real deck just past -1e-9 fails, just inside passes} -body {
    package require wovelkern
    set dir [makeDirectory pdecks]
    set r0 [dict get [deck_passivity [leaky_deck $dir probe 4e-12]] re_y_ratio]
    set out {}
    foreach {name target} {past 1.02e-9 inside 0.98e-9} {
        set p [deck_passivity [leaky_deck $dir $name [expr {4e-12 * $target / abs($r0)}]]]
        lappend out $name [format %.3g [dict get $p re_y_ratio]] \
            [lmap v [dict get [::wovel::gate::passivity $name $p] violations] {dict get $v kind}]
    }
    set out
} -result {past -1.02e-09 re_y_ratio inside -9.8e-10 {}}

test passivity-deck-2 {a real deck with one imaginary-axis crossing fails on crossings} -body {
    set dir [makeDirectory pdecks]
    set path [file join $dir cross.sp]
    set f [open $path w]
    puts $f "* one crossing at |g|/C\n.subckt cross a\nR1 a 0 1k\nR2 a x -500\nC1 x 0 10f\n.ends"
    close $f
    set p [deck_passivity $path]
    list [dict get $p crossings] [lmap v [dict get [::wovel::gate::passivity cross $p] violations] {dict get $v kind}]
} -result {1 {re_y_ratio crossings}}

# The moment gate's floor for moments that are zero in the original (a quiet line two tracks
# away: 1e-38 s): 1e-6 of the net's largest moment of that order. Just past it (1.01e-16 s
# against a 1e-10 s largest m1) fails at that sink and order, just inside (0.99e-16 s) passes,
# on either side of zero; the floor must not reach a sink whose moment is real.
test moments-floor-1 {moment floor: zero-original moments held to 1e-6 of the largest, both sides} -body {
    set out {}
    foreach d {1.01e-16 0.99e-16 -1.01e-16 -0.99e-16} {
        set rep [dict create net n sinks [list \
            [dict create pin s1 moments [dict create original {1e-10} reduced {1e-10}]] \
            [dict create pin s3 moments [dict create original {1e-38} reduced [list $d]]]]]
        lappend out [lmap v [dict get [::wovel::gate::moments $rep] violations] {list [dict get $v sink] [dict get $v kind] [dict get $v side]}]
    }
    set rep [dict create net n sinks [list \
        [dict create pin s1 moments [dict create original {1e-10} reduced {1.0101e-10}]] \
        [dict create pin s2 moments [dict create original {4e-13} reduced {4.05e-13}]]]]
    lappend out [lmap v [dict get [::wovel::gate::moments $rep] violations] {list [dict get $v sink] [dict get $v kind] [dict get $v side]}]
} -result {{{s3 m1 over}} {} {{s3 m1 under}} {} {{s1 m1 over} {s2 m1 over}}}

# Which value the reports give as a gate's worst: collect keeps the item with the largest
# used/allowed (margin), whatever order the items come in, whether they pass or fail and on which
# side (over, under). Each set has unequal margins and is given in every order; a collect that
# kept the least margin, or the first or last item, names another sink here and fails.
set ::wlim [::wovel::gate::limit sta_wire_vs_spice]
# An sta item named by its sink: ref 100 ps, VALUE ps (limit max(10 %, 2 ps): margin |dv| / 10 ps).
proc witem {name value} {
    ::wovel::gate::compare sta_wire_vs_spice 100e-12 [expr {$value * 1e-12}] $::wlim \
        [dict create net t sink $name edge rise kind wire_delay]
}
proc permutations {l} {
    if {[llength $l] < 2} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [permutations [lreplace $l $i $i]] { lappend out [list [lindex $l $i] {*}$p] }
    }
    return $out
}
# A dict with its keys in the reverse order.
proc dreverse {d} {
    set out [dict create]
    foreach k [lreverse [dict keys $d]] { dict set out $k [dict get $d $k] }
    return $out
}
# Margins: a 0.5 over, pass; b 0.8 over, pass; e 0.6 under, pass; d 2.0 over, fails; c 3.0 under, fails.
set ::witems [dict create a [witem a 105] b [witem b 108] e [witem e 94] d [witem d 120] c [witem c 70]]
set n 0
foreach {names want} {
    {a b} b   {a e} e   {e b} b   {b d} d   {e d} d   {c d} c   {a b e d c} c
} {
    test collect-worst-[incr n] "collect names the largest used/allowed of {$names} in every order: $want" -body {
        set got {}
        foreach p [permutations $names] {
            lappend got [dict get [::wovel::gate::collect [lmap k $p {dict get $::witems $k}]] worst sink]
        }
        lsort -unique $got
    } -result $want
}

# The report rows (reports/spine.md: merged_rows) print the worst over a scope's items, merged
# over transitions and both reduced decks, for every kind of gate and its format; the same gates
# given in the reverse order (entries and sinks) give the same rows. The expected values are
# written out: a row that printed the least value, or the first entry's, fails.
proc wgates {rev} {
    set o [expr {$rev ? "lreverse" : "list"}]
    # sta wire delay, mesh hd: two transitions. 0.05 ns: s1 +5 % (pass), s2 +20 % (fails);
    # 0.8 ns: s2 fall -30 % (fails, the worst), s1 -8 % (pass).
    set g {}
    foreach {t spice sta} {
        0.05 {s1 {rise 100e-12 fall 100e-12} s2 {rise 100e-12 fall 100e-12}}
             {s1 {rise 105e-12 fall 100e-12} s2 {rise 120e-12 fall 100e-12}}
        0.8  {s1 {rise 100e-12 fall 100e-12} s2 {rise 100e-12 fall 100e-12}}
             {s1 {rise 100e-12 fall 92e-12} s2 {rise 100e-12 fall 70e-12}}
    } {
        if {$rev} { set spice [dreverse $spice] }
        lappend g [list sta_wire_vs_spice {mesh hd} [::wovel::gate::sta_wire \
            [dict create net mesh family hd transition $t cell inv_2 arc A] $spice $sta]]
    }
    # Delay, tree hd: the SPICE-read deck s1 rise delay +4 % (the worst) and fall slew +2 %, the
    # SPEF-read -3 % and -1.5 %.
    set full {s1 {rise {delay 200e-12 slew 100e-12} fall {delay 200e-12 slew 100e-12}}}
    foreach {model f} {reduced_spice 1.04 reduced_spef 0.97} {
        set red $full
        dict set red s1 rise delay [expr {200e-12 * $f}]
        dict set red s1 fall slew [expr {100e-12 * (1 + ($f - 1) / 2)}]
        lappend g [list reduced_vs_full {tree hd} [::wovel::gate::delay \
            [dict create net tree family hd transition 0.2 model $model] $full $red]]
    }
    # Noise, coupled2 hd: rise +10 mV of 300 mV (0.67 of 15 mV), fall -8 mV of 50 mV (0.8 of
    # 10 mV, the worst).
    lappend g [list noise {coupled2 hd} [::wovel::gate::signal noise [dict create net coupled2 family hd transition 0.2] \
        {s2 {rise 0.300 fall 0.050}} {s2 {rise 0.310 fall 0.042}}]]
    # Moments, tree (spice): s1 m1 +0.5 %, s2 m1 +0.8 % (the worst), s2 m2 +0.2 %.
    set rep [dict create net tree sinks [list \
        [dict create pin s1 moments {original {-1e-11 2e-22} reduced {-1.005e-11 2e-22}}] \
        [dict create pin s2 moments {original {-2e-11 5e-22} reduced {-1.984e-11 5.01e-22}}]]]
    if {$rev} { dict set rep sinks [lreverse [dict get $rep sinks]] }
    lappend g [list moments {tree (spice)} [::wovel::gate::moments $rep]]
    # Passivity, tree (spice): ratio -5e-10 (half the limit) and no crossing: the ratio is the worst.
    lappend g [list passivity {tree (spice)} [::wovel::gate::passivity tree {re_y_ratio -5e-10 crossings 0}]]
    if {$rev} {
        set g [lreverse $g]
        set g [lmap e $g {
            set r [lindex $e 2]
            dict set r all [lreverse [dict get $r all]]
            lset e 2 $r
        }]
    }
    return $g
}
test merged-rows-worst {the report rows give each scope's worst value, in either order of the gates} -body {
    set rows [lmap rev {0 1} {lsort -index 0 [::wovel::signoff::merged_rows [wgates $rev]]}]
    list [expr {[lindex $rows 0] eq [lindex $rows 1]}] {*}[lindex $rows 0]
} -result {1 {moments {tree (spice)} 4 {+0.8 %} {s2 m1} {1.0 %} pass} {noise {coupled2 hd} 2 {-8 mV of 50 mV} {s2 fall noise hd 0.2} {5.0 % or 10 mV} pass} {passivity {tree (spice)} 2 {ratio -5.00e-10} re_y_ratio {ratio >= -1e-9, 0 crossings} pass} {reduced_vs_full {tree hd} 8 {+4 % (8 ps)} {s1 rise delay hd 0.2 reduced_spice} {5.0 % or 2.0 ps} pass} {sta_wire_vs_spice {mesh hd} 8 {-30 % (-30 ps)} {s2 fall wire_delay hd 0.8} {10.0 % or 2.0 ps} {FAIL (2)}}}

# The UNMET rows (unmet_rows) print the worst over a net's unmet sta items, merged over
# families, cells' scopes apart; the expected rows are written out, for both orders of the gates.
test unmet-rows-worst {an UNMET row gives the worst of its net's values, in either order of the gates} -body {
    set out {}
    foreach rev {0 1} {
        set g {}
        foreach {fam t sta} {
            hd   0.05 {s1 {rise 150e-12 fall 100e-12} s3 {rise 100e-12 fall 130e-12}}
            hdll 0.8  {s1 {rise 100e-12 fall 400e-12} s3 {rise 102e-12 fall 100e-12}}
        } {
            set spice {s1 {rise 100e-12 fall 100e-12} s3 {rise 100e-12 fall 100e-12}}
            if {$rev} { set spice [dreverse $spice] }
            set r [::wovel::gate::sta_wire [dict create net mesh family $fam transition $t cell inv_2 arc A] $spice $sta]
            dict set r unmet "sta drops loop resistors"
            lappend g [list sta_wire_vs_spice "mesh $fam" $r]
        }
        # Behind a cell: its own row; s1 fall -40 % is its worst, s1 rise +15 % the least out.
        set r [::wovel::gate::sta_wire [dict create net tree family hd transition 0.2 cell nand2_1 arc A] \
            {s1 {rise 100e-12 fall 100e-12}} {s1 {rise 115e-12 fall 60e-12}}]
        dict set r unmet "sta with the kit's Liberty of nand2_1"
        lappend g [list sta_wire_vs_spice "tree hd nand2_1" $r]
        if {$rev} { set g [lreverse $g] }
        lappend out [lsort [::wovel::signoff::unmet_rows $g]]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] {*}[lindex $out 0]
} -result {1 {| sta wire delay vs ngspice on mesh (sta drops loop resistors) | 6 | +300 %: sta 400 ps, ngspice 100 ps (s1 fall, hdll inv_2, 0.8 ns); 3 of 8 values out | max(10 %, 2 ps) |} {| sta wire delay vs ngspice on tree behind hd nand2_1 (sta with the kit's Liberty of nand2_1) | 7 | -40 %: sta 60 ps, ngspice 100 ps (s1 fall, hd nand2_1, 0.2 ns); 2 of 2 values out | max(10 %, 2 ps) |}}

# rlc.md's cells (rlc_cell) give the worst per gate, net and family over both formats' decks and
# every transition: the passivity ratio is the smaller of the two decks', the others the largest
# used/allowed. Written out, for both orders; a cell that printed the first deck's or the least
# value fails.
test rlc-cell-worst {an rlc.md cell gives the worst over both decks and every transition, in either order} -body {
    set out {}
    foreach rev {0 1} {
        set g [list \
            [list passivity {mesh (spice)} [::wovel::gate::passivity mesh {re_y_ratio -1e-12 crossings 0}]] \
            [list passivity {mesh (spef)} [::wovel::gate::passivity mesh {re_y_ratio -3e-12 crossings 0}]] \
            [list passivity {line (spice)} [::wovel::gate::passivity line {re_y_ratio 4e-17 crossings 0}]] \
            [list passivity {line (spef)} [::wovel::gate::passivity line {re_y_ratio 1e-17 crossings 0}]]]
        foreach {t f} {0.05 1.02 0.8 0.9} {
            lappend g [list reduced_vs_full {mesh hd} [::wovel::gate::delay [dict create net mesh family hd transition $t] \
                {s1 {rise {delay 200e-12 slew 100e-12} fall {delay 200e-12 slew 100e-12}}} \
                [dict create s1 [dict create rise [dict create delay [expr {200e-12 * $f}] slew 100e-12] fall {delay 200e-12 slew 100e-12}]]]]
        }
        if {$rev} { set g [lreverse $g] }
        lappend out [lmap {name col} {mesh passivity line passivity mesh reduced_vs_full} {::wovel::signoff::rlc_cell $g $name hd $col}]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] {*}[lindex $out 0]
} -result {1 -3e-12 1e-17 {-10 % (-20 ps), FAIL}}

# The settle factors of the sign-off (calib_factors, reported in reports/drivers.md with each
# arc's slowest slew): per arc the slowest 20-80 slew over its sinks and edges, divided by the
# slowest of inv_2's in either library, times 1.25, never under 1. Given in both orders (arcs and
# sinks); fails if a faster slew or inv_2's faster library is taken, or the floor of 1 is lost.
test calib-factors-slowest {the settle factor of an arc is from its slowest slew and inv_2's slowest, in either order} -body {
    set runs [list \
        {hd inv_2 A}   {s1 {rise {slew 100e-12} fall {slew 80e-12}} s2 {rise {slew 120e-12} fall {slew 90e-12}}} \
        {hdll inv_2 A} {s1 {rise {slew 110e-12} fall {slew 150e-12}} s2 {rise {slew 130e-12} fall {slew 60e-12}}} \
        {hd buf_8 A}   {s1 {rise {slew 200e-12} fall {slew 300e-12}} s2 {rise {slew 250e-12} fall {slew 100e-12}}}]
    set out {}
    foreach rev {0 1} {
        set keys {}
        set res {}
        foreach {k sinks} $runs {
            if {$rev} { set sinks [dreverse $sinks] }
            lappend keys $k
            lappend res [dict create sinks $sinks]
        }
        if {$rev} { set keys [lreverse $keys]; set res [lreverse $res] }
        set c [::wovel::signoff::calib_factors $keys $res]
        lappend out [lsort -index 0 [lmap k $keys {
            list $k [format %.0f [expr {1e12 * [dict get $c slews $k]}]] [format %.3f [dict get $c factors $k]]
        }]]
    }
    list [expr {[lindex $out 0] eq [lindex $out 1]}] {*}[lindex $out 0]
} -result {1 {{hd buf_8 A} 300 2.500} {{hd inv_2 A} 120 1.000} {{hdll inv_2 A} 150 1.250}}

# drivers.md's settle table gives each cell's slowest slews and factors as a range (range_text):
# from the least to the largest, whatever order the arcs come in; one value where both ends
# print the same. Fails if the ends are exchanged or an inner value is an end.
test range-text {a range runs from the least to the largest value, in any order} -body {
    list [::wovel::signoff::range_text {2.5 0.75 1.25} %.2f] [::wovel::signoff::range_text {0.75 1.25 2.5} %.2f] \
        [::wovel::signoff::range_text {1.25 2.5 0.75} %.3f] [::wovel::signoff::range_text {1.0 1.0001} %.2f]
} -result {{0.75 - 2.50} {0.75 - 2.50} {0.750 - 2.500} 1.00}

cleanupTests
