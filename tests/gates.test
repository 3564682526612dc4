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

cleanupTests
