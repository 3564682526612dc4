# reduce_net: the main job. Read an RC net, reduce it by block Arnoldi (PRIMA, s0 = 0 on the
# port-terminated G) with congruence onto a port-preserving basis, write it back as SPICE, and
# report moments per sink and passivity numbers measured on the written deck.
namespace eval ::wovel {}

proc ::wovel::load_kernel {} {
    if {[catch {package require wovelkern} msg]} {
        return -code error -errorcode {WOVEL KERNEL} "cannot load the wovelkern extension (build it with 'make'): $msg"
    }
}

# SPICE node name of a pin: SPEF's "inst:pin" becomes "inst_pin" (':' and '/' are not safe in
# every SPICE reader); SPICE pins keep their names.
proc ::wovel::spice_pin_name {pin} {
    return [string map {: _ / _} $pin]
}

proc ::wovel::spice_safe_name {name} {
    return [regsub -all {[^A-Za-z0-9_.\-\[\]]} $name _]
}

# Moments m0..mK of the transfer from an ideal step at the driver (behind rdrive) to every pin,
# as a dict pin -> {m0 .. mK} in s^k.
proc ::wovel::net_moments {net K rdrive} {
    load_kernel
    lassign [kernel_net $net] n rl cl ports
    set ms [::wovelkern::moments $n $rl $cl $ports [driver_index $net] $rdrive $K]
    set out [dict create]
    foreach p [dict get $net pins] m $ms { dict set out $p $m }
    return $out
}

# reduce_net NET ORDER ?-fault_max_blocks N? ?-fault_swap_ports {a b}?
# The -fault_* options exist only so that the planted-fault tests can break one step of the
# method on purpose (cut the Arnoldi loop, swap two ports in B); the command line has none.
proc ::wovel::reduce_net {net order args} {
    set opts [dict merge {-fault_max_blocks 0 -fault_swap_ports {}} $args]
    set m [llength [dict get $net pins]]
    if {![string is integer -strict $order] || $order < 1} {
        return -code error -errorcode {WOVEL ORDER} "order must be a positive integer, got '$order'"
    }
    set q [expr {$order / $m}]
    if {$q < 1} {
        return -code error -errorcode {WOVEL ORDER} "order $order is below the port count $m of net '[dict get $net name]': q = floor(order/ports) = 0 block iterations"
    }
    load_kernel
    lassign [kernel_net $net] n rl cl ports
    set kopts {}
    if {[dict get $opts -fault_max_blocks] > 0} { lappend kopts -max_blocks [dict get $opts -fault_max_blocks] }
    if {[llength [dict get $opts -fault_swap_ports]]} { lappend kopts -swap_ports [dict get $opts -fault_swap_ports] }
    set red [::wovelkern::reduce $n $rl $cl $ports $q {*}$kopts]
    dict set red order $order
    dict set red claimed_moments [expr {2 * $q}]
    return $red
}

# The reduced model as one .subckt with the input's name and pins in the input's order. Reduced
# node k < ports is pin k; the others are internal states. Elements by stamp inversion: an
# off-diagonal entry M_ij becomes an element of value -M_ij between i and j, the row sum an
# element to ground. With the Laplacian internal basis every row of G sums to zero by
# construction, so no resistor to ground is written (the printed rounding would only add noise).
proc ::wovel::reduced_spice_text {net red} {
    set pins [lmap p [dict get $net pins] {spice_pin_name $p}]
    set taken [dict create]
    foreach p $pins { dict set taken [string tolower $p] 1 }
    set prefix w
    while {1} {
        set clash 0
        foreach p $pins { if {[regexp "^${prefix}\[0-9\]+\$" [string tolower $p]]} { set clash 1 } }
        if {!$clash} break
        append prefix w
    }
    set r [dict get $red size]
    set names $pins
    for {set k [llength $pins]} {$k < $r} {incr k} { lappend names "$prefix[expr {$k - [llength $pins] + 1}]" }
    set G [dict get $red G]
    set C [dict get $red C]
    set lines {}
    lappend lines "* Reduced by Wovel (block Arnoldi, PRIMA at s0 = 0, port-preserving congruence)."
    lappend lines "* source: [file tail [dict get $net file]] net [dict get $net name] ([dict get $net format]), driver [dict get $net driver]"
    lappend lines "* order [dict get $red order], ports [dict get $red ports], q [dict get $red q], reduced nodes $r, claims m0..m[expr {[dict get $red claimed_moments] - 1}]"
    lappend lines "* Negative R and C are part of the model; it is passive as a whole (see the report)."
    lappend lines ".subckt [spice_safe_name [dict get $net name]] [join $pins]"
    set nr 0
    set nc 0
    for {set i 0} {$i < $r} {incr i} {
        set grow [lindex $G $i]
        set crow [lindex $C $i]
        for {set j [expr {$i + 1}]} {$j < $r} {incr j} {
            set g [lindex $grow $j]
            if {$g != 0.0} {
                lappend lines [format "R%d %s %s %.17g" [incr nr] [lindex $names $i] [lindex $names $j] [expr {-1.0 / $g}]]
            }
            set c [lindex $crow $j]
            if {$c != 0.0} {
                lappend lines [format "C%d %s %s %.17g" [incr nc] [lindex $names $i] [lindex $names $j] [expr {-$c}]]
            }
        }
        set gsum 0.0
        foreach g $grow { set gsum [expr {$gsum + $g}] }
        if {![dict get $red laplacian] && $gsum != 0.0} {
            lappend lines [format "R%d %s 0 %.17g" [incr nr] [lindex $names $i] [expr {1.0 / $gsum}]]
        }
        set csum 0.0
        foreach c $crow { set csum [expr {$csum + $c}] }
        if {$csum != 0.0} {
            lappend lines [format "C%d %s 0 %.17g" [incr nc] [lindex $names $i] $csum]
        }
    }
    lappend lines ".ends [spice_safe_name [dict get $net name]]"
    return "[join $lines \n]\n"
}

# write_reduced_spice NET RED OUT: writes OUT only once the text reads back as a net with the
# same name and pins; returns the re-read net (passivity and moments are measured on it).
proc ::wovel::write_reduced_spice {net red out} {
    set text [reduced_spice_text $net $red]
    set dir [file dirname [file normalize $out]]
    file mkdir $dir
    set tmp [file join $dir .[file tail $out].check[pid].sp]
    try {
        write_atomic $tmp $text
        set back [read_spice_net $tmp -allow_negative 1]
        set back [set_driver $back [spice_pin_name [dict get $net driver]]]
        file rename -force $tmp $out
    } finally {
        file delete -force $tmp
    }
    dict set back file $out
    return $back
}

proc ::wovel::rel_err {ref val} {
    if {$ref == 0.0} { return [expr {$val == 0.0 ? 0.0 : Inf}] }
    return [expr {abs($val - $ref) / abs($ref)}]
}

# The report: per sink Elmore and m1..mK of original and reduced (written deck), relative
# errors, and passivity numbers of the written deck.
proc ::wovel::reduction_report {net red back rdrive} {
    load_kernel
    set K [expr {[dict get $red claimed_moments] - 1}]
    set mo [net_moments $net $K $rdrive]
    set mr [net_moments $back $K $rdrive]
    set sinks {}
    foreach p [sinks $net] {
        set a [lrange [dict get $mo $p] 1 end]
        set b [lrange [dict get $mr [spice_pin_name $p]] 1 end]
        set ea [expr {-[lindex $a 0]}]
        set eb [expr {-[lindex $b 0]}]
        lappend sinks [dict create pin $p \
            elmore [dict create original $ea reduced $eb rel_err [rel_err $ea $eb]] \
            moments [dict create original $a reduced $b rel_err [lmap x $a y $b {rel_err $x $y}]]]
    }
    lassign [kernel_net $back] n rl cl ports
    set pas [::wovelkern::passivity $n $rl $cl $ports]
    set passivity [dict create]
    foreach k {re_y_ratio re_y_omega re_y_lambda_min crossings band_ratio g_sym_min_eig c_min_eig} {
        dict set passivity $k [dict get $pas $k]
    }
    return [dict create net [dict get $net name] driver [dict get $net driver] \
        ports [dict get $net pins] order [dict get $red order] q [dict get $red q] \
        reduced_size [dict get $red size] rdrive $rdrive \
        claimed_moments [dict get $red claimed_moments] sinks $sinks passivity $passivity]
}

proc ::wovel::json_number {x} {
    if {[string is integer -strict $x]} { return $x }
    if {$x eq "Inf" || $x eq "-Inf" || $x eq "NaN"} { return null }
    return [format %.12g $x]
}

proc ::wovel::json_string {s} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\""
}

proc ::wovel::report_json {rep} {
    set s "\{\n"
    append s "  \"net\": [json_string [dict get $rep net]],\n"
    append s "  \"driver\": [json_string [dict get $rep driver]],\n"
    append s "  \"ports\": \[[join [lmap p [dict get $rep ports] {json_string $p}] {, }]\],\n"
    foreach k {order q reduced_size claimed_moments} {
        append s "  \"$k\": [json_number [dict get $rep $k]],\n"
    }
    append s "  \"rdrive\": [json_number [dict get $rep rdrive]],\n"
    set items {}
    foreach sk [dict get $rep sinks] {
        set e [dict get $sk elmore]
        set mm [dict get $sk moments]
        lappend items [format "    \{\"pin\": %s,\n     \"elmore\": \{\"original\": %s, \"reduced\": %s, \"rel_err\": %s\},\n     \"moments\": \{\"original\": \[%s\], \"reduced\": \[%s\], \"rel_err\": \[%s\]\}\}" \
            [json_string [dict get $sk pin]] \
            [json_number [dict get $e original]] [json_number [dict get $e reduced]] [json_number [dict get $e rel_err]] \
            [join [lmap x [dict get $mm original] {json_number $x}] {, }] \
            [join [lmap x [dict get $mm reduced] {json_number $x}] {, }] \
            [join [lmap x [dict get $mm rel_err] {json_number $x}] {, }]]
    }
    append s "  \"sinks\": \[\n[join $items ",\n"]\n  \],\n"
    set p [dict get $rep passivity]
    set fields {}
    foreach k {re_y_ratio re_y_omega re_y_lambda_min crossings band_ratio g_sym_min_eig c_min_eig} {
        lappend fields "\"$k\": [json_number [dict get $p $k]]"
    }
    append s "  \"passivity\": \{[join $fields {, }]\}\n\}\n"
    return $s
}

# The stdout summary: formatted numbers only, so that it can serve as a golden report.
proc ::wovel::report_text {rep} {
    set out {}
    lappend out [format "net %s  driver %s  ports %d  order %d  q %d  reduced nodes %d  claimed m0..m%d  rdrive %g ohm" \
        [dict get $rep net] [dict get $rep driver] [llength [dict get $rep ports]] [dict get $rep order] \
        [dict get $rep q] [dict get $rep reduced_size] [expr {[dict get $rep claimed_moments] - 1}] [dict get $rep rdrive]]
    lappend out [format "%-14s %14s %14s %10s %14s" sink "elmore orig ps" "elmore red ps" "rel err" "worst m_k err"]
    foreach sk [dict get $rep sinks] {
        set e [dict get $sk elmore]
        set worst 0.0
        set wk 1
        set k 0
        foreach r [dict get $sk moments rel_err] {
            incr k
            if {$r > $worst} { set worst $r; set wk $k }
        }
        lappend out [format "%-14s %14.6f %14.6f %10.2e %9.2e (m%d)" [dict get $sk pin] \
            [expr {[dict get $e original] * 1e12}] [expr {[dict get $e reduced] * 1e12}] [dict get $e rel_err] $worst $wk]
    }
    set p [dict get $rep passivity]
    lappend out [format "passivity: re_y_ratio %.2e at %.3e rad/s (lambda_min %.2e S), crossings %d, band_ratio %.2e, min eig(G+G') %.2e, min eig(C) %.2e" \
        [dict get $p re_y_ratio] [dict get $p re_y_omega] [dict get $p re_y_lambda_min] [dict get $p crossings] \
        [dict get $p band_ratio] [dict get $p g_sym_min_eig] [dict get $p c_min_eig]]
    return "[join $out \n]\n"
}

# The whole job behind `wovel reduce`: read IN, then reduce_and_write.
proc ::wovel::reduce_file {in args} {
    set opts [dict merge {-net "" -driver ""} $args]
    set ropts {}
    if {[dict get $opts -net] ne ""} { lappend ropts -net [dict get $opts -net] }
    set net [read_net $in {*}$ropts]
    if {[dict get $opts -driver] ne ""} { set net [set_driver $net [dict get $opts -driver]] }
    return [dict get [reduce_and_write $net {*}[dict remove $opts -net -driver]] report]
}

# reduce_and_write NET -order N -out OUT.sp ?-rdrive OHMS? ?-report OUT.json?
# Returns {report REP back NET}: the report and the written deck as read back.
proc ::wovel::reduce_and_write {net args} {
    set opts [dict merge {-order "" -out "" -rdrive 0 -report ""} $args]
    if {[dict get $opts -order] eq ""} { return -code error -errorcode {WOVEL USAGE} "-order is required" }
    if {[dict get $opts -out] eq ""} { return -code error -errorcode {WOVEL USAGE} "-out is required" }
    set rd [dict get $opts -rdrive]
    if {![string is double -strict $rd] || $rd < 0} {
        if {[catch {parse_spice_number $rd} rd] || $rd < 0} {
            return -code error -errorcode {WOVEL USAGE} "-rdrive must be a resistance >= 0 ohm, got '[dict get $opts -rdrive]'"
        }
    }
    set red [reduce_net $net [dict get $opts -order]]
    set back [write_reduced_spice $net $red [dict get $opts -out]]
    set rep [reduction_report $net $red $back [expr {double($rd)}]]
    if {[dict get $opts -report] ne ""} { write_atomic [dict get $opts -report] [report_json $rep] }
    return [dict create report $rep back $back]
}
