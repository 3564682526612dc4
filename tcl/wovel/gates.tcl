# Sign-off gates. Each takes measured numbers and returns {checked worst violations}: how many
# values it compared, the worst one as a dict, and one dict per value past its limit naming the
# gate, net, sink, edge, kind and side. Limits come from the product's config.
namespace eval ::wovel::gate {}

proc ::wovel::gate::limit {name} {
    return [dict get $::wovel::config::limit $name]
}

# |value - ref| <= max(rel * |ref|, abs). The margin (used/allowed) is what the reports rank by:
# 1.0 is exactly at the limit.
# Absolute floors: abs in ns (times), abs_mv in mV (voltages), abs_si as given (SI units).
proc ::wovel::gate::compare {gate ref value lim context} {
    set rel [dict get $lim rel]
    set abs 0.0
    foreach {k f} {abs 1e-9 abs_mv 1e-3 abs_si 1.0} {
        if {[dict exists $lim $k]} { set abs [expr {max($abs, [dict get $lim $k] * $f)}] }
    }
    set allowed [expr {max($rel * abs($ref), $abs)}]
    set diff [expr {$value - $ref}]
    set margin [expr {$allowed > 0 ? abs($diff) / $allowed : Inf}]
    return [dict merge $context [dict create gate $gate ref $ref value $value \
        rel_err [expr {$ref == 0 ? Inf : $diff / abs($ref)}] abs_err $diff \
        allowed $allowed margin $margin side [expr {$diff > 0 ? "over" : "under"}] \
        pass [expr {abs($diff) <= $allowed}]]]
}

proc ::wovel::gate::collect {items} {
    set worst {}
    set bad {}
    foreach it $items {
        if {$worst eq "" || [dict get $it margin] > [dict get $worst margin]} { set worst $it }
        if {![dict get $it pass]} { lappend bad $it }
    }
    return [dict create checked [llength $items] worst $worst violations $bad all $items]
}

# Step 1a: every claimed moment m1..mK of the reduced deck against the original, every sink.
# A moment that is zero in the original (the far end of a line two tracks from the driven one:
# m1 = 1e-38 s on coupled3, rounding of a held line) has no relative error: each is held to
# 1e-6 of the largest |m_k| of the same order among the net's sinks instead (a correct deck gave
# 1e-23 s there, 1e-12 of the driven sink's m1).
proc ::wovel::gate::moments {rep} {
    set lim [limit moments]
    set scale [dict create]
    foreach sk [dict get $rep sinks] {
        set k 0
        foreach a [dict get $sk moments original] {
            incr k
            if {![dict exists $scale $k] || abs($a) > [dict get $scale $k]} { dict set scale $k [expr {abs($a)}] }
        }
    }
    set items {}
    foreach sk [dict get $rep sinks] {
        set k 0
        foreach a [dict get $sk moments original] b [dict get $sk moments reduced] {
            incr k
            # compare takes its floor in ns; here the floor is in s^k.
            set floor [expr {1e-6 * [dict get $scale $k]}]
            set it [compare moments $a $b $lim [dict create net [dict get $rep net] \
                sink [dict get $sk pin] kind m$k edge -]]
            if {$floor > [dict get $it allowed]} {
                dict set it allowed $floor
                dict set it margin [expr {abs($b - $a) / $floor}]
                dict set it pass [expr {abs($b - $a) <= $floor}]
            }
            lappend items $it
        }
    }
    return [collect $items]
}

# Step 1b: the original's (or with WHICH = reduced, the written deck's) Elmore per sink against an
# independent value (tree walk, ngspice AC). ref_by_sink: sink -> seconds, the report's names.
# As in the moment gate, each value also has a floor of 1e-6 of the largest |Elmore| among the
# net's sinks: at a sink where it is 0 by structure (coupled3's third line) the reference is
# only rounding or, for ngspice AC, its O(w^2 m3) term (1e-8 of the driven sink's Elmore).
proc ::wovel::gate::elmore_reference {rep ref_by_sink source {which original}} {
    set lim [limit moments]
    set scale 0.0
    foreach sk [dict get $rep sinks] { set scale [expr {max($scale, abs([dict get $sk elmore original]))}] }
    set items {}
    foreach sk [dict get $rep sinks] {
        set pin [dict get $sk pin]
        if {![dict exists $ref_by_sink $pin]} {
            return -code error -errorcode {WOVEL GATE} "reference '$source' has no value for sink '$pin'"
        }
        lappend items [compare elmore_vs_$source [dict get $ref_by_sink $pin] [dict get $sk elmore $which] \
            [dict merge $lim [dict create abs_si [expr {1e-6 * $scale}]]] \
            [dict create net [dict get $rep net] sink $pin kind elmore edge -]]
    }
    return [collect $items]
}

# Step 2: passivity of the written deck. ratio >= limit, no validated crossing.
proc ::wovel::gate::passivity {net pas} {
    set lim [limit passivity_ratio]
    set ratio [dict get $pas re_y_ratio]
    set nx [dict get $pas crossings]
    set items [list \
        [dict create gate passivity net $net sink - kind re_y_ratio edge - value $ratio ref $lim \
            allowed $lim margin [expr {$ratio >= 0 ? 0.0 : $ratio / $lim}] side under pass [expr {$ratio >= $lim}]] \
        [dict create gate passivity net $net sink - kind crossings edge - value $nx ref 0 \
            allowed 0 margin [expr {$nx > 0 ? Inf : 0.0}] side over pass [expr {$nx == 0}]]]
    return [collect $items]
}

# Step 3: reduced against full, per family, transition, sink, edge, for delay and slew.
# full/reduced: sink -> {rise {delay s slew s} fall {delay s slew s}} (one bench run each).
proc ::wovel::gate::delay {context full reduced} {
    set lim [limit reduced_vs_full]
    set items {}
    dict for {sink edges} $full {
        if {![dict exists $reduced $sink]} {
            return -code error -errorcode {WOVEL GATE} "reduced run has no sink '$sink'"
        }
        foreach edge {rise fall} {
            foreach kind {delay slew} {
                lappend items [compare reduced_vs_full [dict get $edges $edge $kind] \
                    [dict get $reduced $sink $edge $kind] $lim \
                    [dict merge $context [dict create sink $sink edge $edge kind $kind]]]
            }
        }
    }
    return [collect $items]
}

# Step 3b: a voltage of the reduced run against the full run, per sink and edge: WHAT is
# overshoot (switching sinks: full/reduced are the runs' `sinks`, the value under each edge's
# overshoot) or noise (a quiet line's far end: full/reduced are the runs' `noise`, sink -> {rise V
# fall V}). Limit: the config's limit of that name (rel and abs_mv).
proc ::wovel::gate::signal {what context full reduced} {
    set lim [limit $what]
    set items {}
    dict for {sink edges} $full {
        if {![dict exists $reduced $sink]} {
            return -code error -errorcode {WOVEL GATE} "reduced run has no $what at sink '$sink'"
        }
        foreach edge {rise fall} {
            set path [expr {$what eq "overshoot" ? [list $edge overshoot] : [list $edge]}]
            lappend items [compare $what [dict get $edges {*}$path] [dict get $reduced $sink {*}$path] $lim \
                [dict merge $context [dict create sink $sink edge $edge kind $what]]]
        }
    }
    return [collect $items]
}

# Step 4: OpenSTA's per-sink wire delay against the full ngspice run's wire delay.
# sta/spice: sink -> {rise s fall s}.
proc ::wovel::gate::sta_wire {context spice sta} {
    set lim [limit sta_wire_vs_spice]
    set items {}
    dict for {sink edges} $spice {
        if {![dict exists $sta $sink]} {
            return -code error -errorcode {WOVEL GATE} "OpenSTA gave no wire delay for sink '$sink'"
        }
        foreach edge {rise fall} {
            lappend items [compare sta_wire_vs_spice [dict get $edges $edge] [dict get $sta $sink $edge] \
                $lim [dict merge $context [dict create sink $sink edge $edge kind wire_delay]]]
        }
    }
    return [collect $items]
}

proc ::wovel::gate::describe {v} {
    set s "[dict get $v gate]"
    foreach k {net family transition sink edge kind} {
        if {[dict exists $v $k] && [dict get $v $k] ne "-"} { append s " $k=[dict get $v $k]" }
    }
    if {[dict get $v gate] eq "passivity"} {
        append s [format " value=%.3g limit=%s" [dict get $v value] [dict get $v allowed]]
    } elseif {[dict get $v gate] in {noise overshoot}} {
        append s [format " side=%s ref=%.4g V value=%.4g V diff=%.3g mV allowed=%.3g mV" [dict get $v side] \
            [dict get $v ref] [dict get $v value] [expr {1e3 * [dict get $v abs_err]}] [expr {1e3 * [dict get $v allowed]}]]
    } else {
        append s [format " side=%s ref=%.6g value=%.6g err=%.3g%% allowed=%.3g" [dict get $v side] \
            [dict get $v ref] [dict get $v value] [expr {100.0 * [dict get $v rel_err]}] [dict get $v allowed]]
    }
    return $s
}

# Text histogram of relative errors (percent) for the sign-off report.
proc ::wovel::gate::histogram {items {edges {0.1 0.2 0.5 1 2 5 10}}} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach it $items {
        set e [expr {abs([dict get $it rel_err]) * 100.0}]
        set b 0
        foreach x $edges { if {$e > $x} { incr b } }
        lset counts $b [expr {[lindex $counts $b] + 1}]
    }
    set lines {}
    set lo 0
    set i 0
    foreach x [concat $edges Inf] {
        set n [lindex $counts $i]
        lappend lines [format "  %5s..%-5s %% | %-40s %d" $lo $x [string repeat # [expr {min($n, 40)}]] $n]
        set lo $x
        incr i
    }
    return [join $lines \n]
}
