# Independent Elmore reference: ngspice AC on the SPICE copy of a net. For H(s) = 1 + m1 s + ...,
# Im H(jw)/w = m1 + O(w^2 m3), so at w*T ~ 1e-3 the Elmore delay -m1 comes out to ~1e-6 relative.
# ngspice parses the file itself: nothing of Wovel's reader or kernel is on this path.
namespace eval ::wovel {}

# ngspice_ac_elmore SPICEFILE SUBCKT PINS DRIVER RDRIVE RUNDIR TSCALE -> dict pin -> seconds
# TSCALE is an upper bound of every Elmore delay of the net (e.g. total R times total C); it
# sets the frequency only.
proc ::wovel::ngspice_ac_elmore {spfile subckt pins driver rdrive rundir tscale} {
    ::wovel::bench::write_spiceinit $rundir
    set freq [expr {1e-3 / (2 * acos(-1) * $tscale)}]
    set d "* Wovel: Elmore delay per sink from one AC point (independent reference)\n"
    append d ".include [file normalize $spfile]\n"
    if {$rdrive > 0} {
        append d "Vsrc src 0 DC 0 AC 1\nRdrv src [lindex $pins [lsearch $pins $driver]] [format %.17g $rdrive]\n"
    } else {
        append d "Vsrc $driver 0 DC 0 AC 1\n"
    }
    append d "Xnet [join $pins] $subckt\n"
    append d ".ac lin 1 [format %.17g $freq] [format %.17g $freq]\n.control\nset numdgt=15\nrun\n"
    append d "let w = 2*pi*frequency\n"
    set names {}
    set i 0
    foreach p $pins {
        if {$p eq $driver} continue
        incr i
        append d "let elmore_$i = real(-imag(v($p))/w)\n"
        lappend names elmore_$i $p
    }
    append d "print [join [dict keys $names]]\n.endc\n.end\n"
    set deck [file join $rundir ac_elmore.sp]
    write_atomic $deck $d
    set here [pwd]
    cd $rundir
    try {
        set rc [catch {exec ngspice -b [file tail $deck] 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {
        return -code error -errorcode {WOVEL NGSPICE} "ngspice failed on $deck:\n[join [lrange [split $out \n] 0 20] \n]"
    }
    set res [dict create]
    dict for {var p} $names {
        if {![regexp -line "^$var = (\\S+)" $out -> v] || ![string is double -strict $v]} {
            return -code error -errorcode {WOVEL NGSPICE} "$deck: no value for $var (sink $p) in ngspice output"
        }
        dict set res $p $v
    }
    return $res
}

# Total R times total C: an upper bound of every Elmore delay of an RC net, for choosing w.
proc ::wovel::rc_bound {net} {
    return [expr {[dict get $net total_r] * [dict get $net total_c]}]
}
