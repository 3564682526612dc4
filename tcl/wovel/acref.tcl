# Independent Elmore reference: ngspice AC on the SPICE copy of a net. For H(s) = 1 + m1 s + ...,
# Im H(jw)/w = m1 + O(w^2 m3), so at w*T ~ 1e-3 the Elmore delay -m1 comes out to ~1e-6 relative.
# ngspice parses the file itself: nothing of Wovel's reader or kernel is on this path.
namespace eval ::wovel {}

# ngspice_ac_elmore SPICEFILE SUBCKT PINS DRIVER RDRIVE RUNDIR TSCALE ?HELD? -> dict pin -> seconds
# TSCALE is an upper bound of every Elmore delay of the net (e.g. total R times total C); it
# sets the frequency only. HELD: pins held at 0 V by a source (a bus's quiet lines, the
# reduction report's `held`); they get no value.
proc ::wovel::ngspice_ac_elmore {spfile subckt pins driver rdrive rundir tscale {held {}}} {
    ::wovel::bench::write_spiceinit $rundir
    set freq [expr {1e-3 / (2 * acos(-1) * $tscale)}]
    set d "* Wovel: Elmore delay per sink from one AC point (independent reference)\n"
    append d ".include [file normalize $spfile]\n"
    if {$rdrive > 0} {
        append d "Vsrc src 0 DC 0 AC 1\nRdrv src [lindex $pins [lsearch $pins $driver]] [format %.17g $rdrive]\n"
    } else {
        append d "Vsrc $driver 0 DC 0 AC 1\n"
    }
    set k 0
    foreach h $held {
        if {$h ni $pins || $h eq $driver} {
            return -code error -errorcode {WOVEL NGSPICE} "held pin '$h' is not a non-driver pin of $subckt"
        }
        append d "Vhold[incr k] $h 0 DC 0 AC 0\n"
    }
    append d "Xnet [join $pins] $subckt\n"
    append d ".ac lin 1 [format %.17g $freq] [format %.17g $freq]\n.control\nset numdgt=15\nrun\n"
    append d "let w = 2*pi*frequency\n"
    set names {}
    set i 0
    foreach p $pins {
        if {$p eq $driver || $p in $held} continue
        incr i
        append d "let elmore_$i = real(-imag(v($p))/w)\n"
        lappend names elmore_$i $p
    }
    append d "print [join [dict keys $names]]\n.endc\n.end\n"
    set deck [file join $rundir ac_elmore.sp]
    set out [run_ngspice_deck $deck $d]
    set res [dict create]
    dict for {var p} $names {
        if {![regexp -line "^$var = (\\S+)" $out -> v] || ![string is double -strict $v]} {
            return -code error -errorcode {WOVEL NGSPICE} "$deck: no value for $var (sink $p) in ngspice output"
        }
        dict set res $p $v
    }
    return $res
}

# Writes the deck TEXT to DECK and runs ngspice in batch in its folder (where .spiceinit is);
# returns its output. A failed run is an error quoting the output's head.
proc ::wovel::run_ngspice_deck {deck text} {
    write_atomic $deck $text
    set here [pwd]
    cd [file dirname $deck]
    try {
        set rc [catch {exec ngspice -b [file tail $deck] 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {
        return -code error -errorcode {WOVEL NGSPICE} "ngspice failed on $deck:\n[join [lrange [split $out \n] 0 20] \n]"
    }
    return $out
}

# Total R times total C: an upper bound of every Elmore delay of an RC net, for choosing w.
proc ::wovel::rc_bound {net} {
    return [expr {[dict get $net total_r] * [dict get $net total_c]}]
}

# Independent step-response reference: ngspice transient of a SPICE net behind a step at the
# driver (rise 1e-4 of TSCALE, through RDRIVE ohms when > 0), 50 % delay and 20-80 % slew per
# sink by `meas`, thresholds of the 1 V step (the net has no resistor to ground). The time step
# is capped at TSCALE/STEPS. Returns dict pin -> {delay S slew S}.
proc ::wovel::ngspice_step_metrics {spfile subckt pins driver rdrive rundir tscale {steps 20000}} {
    ::wovel::bench::write_spiceinit $rundir
    set tr [expr {1e-4 * $tscale}]
    set d "* Wovel: 50 % delay and 20-80 % slew per sink of a step (independent reference)\n"
    append d ".include [file normalize $spfile]\n"
    set src [expr {$rdrive > 0 ? "src" : $driver}]
    append d "Vsrc $src 0 PWL(0 0 [format %.17g $tr] 1)\n"
    if {$rdrive > 0} { append d "Rdrv src $driver [format %.17g $rdrive]\n" }
    append d "Xnet [join $pins] $subckt\n"
    append d ".tran [format %.6g [expr {$tscale / $steps}]] [format %.6g [expr {6 * $tscale}]] 0 [format %.6g [expr {$tscale / $steps}]]\n"
    append d ".control\nset numdgt=12\nrun\n"
    set names {}
    set i 0
    foreach p $pins {
        if {$p eq $driver} continue
        incr i
        foreach {v lvl} {t20 0.2 t50 0.5 t80 0.8} {
            append d "let ${v}_$i = -1\nmeas tran ${v}_$i WHEN v($p)=$lvl CROSS=1\n"
        }
        append d "print t20_$i t50_$i t80_$i\n"
        dict set names $i $p
    }
    append d ".endc\n.end\n"
    set out [run_ngspice_deck [file join $rundir step.sp] $d]
    set res [dict create]
    dict for {i p} $names {
        set t {}
        foreach v {t20 t50 t80} {
            if {![regexp -line "^${v}_$i\\s*=\\s*(\\S+)" $out -> x] || ![string is double -strict $x] || $x < 0} {
                return -code error -errorcode {WOVEL NGSPICE} "$deck: no value for ${v}_$i (sink $p) in ngspice output"
            }
            lappend t $x
        }
        lassign $t t20 t50 t80
        # The step starts at t = 0 and rises in tr: its own midpoint is tr/2.
        dict set res $p [dict create delay [expr {$t50 - $tr / 2}] slew [expr {$t80 - $t20}]]
    }
    return $res
}
