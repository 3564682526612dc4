# reduce_file: the main job. Read an RC net (ext/ readers), reduce it by block Arnoldi (PRIMA at
# s0 = 0) with a port-preserving congruence, choosing q by the step response unless an order is
# given, write it back as SPICE (or the input unchanged when reducing would not shrink it), and
# report moments per sink and passivity numbers measured on the written deck.
namespace eval ::wovel {
    # Automatic order: largest relative change of a sink's 50 % delay or 20-80 % slew allowed
    # between q and q + 1, and the q past which the choice gives up (a count, not a time).
    variable default_tol 0.001
    variable max_q 40
    variable kept_passivity_states 400
}

# SPICE node name of a pin: SPEF's "inst:pin" becomes "inst_pin" (':' and '/' are not safe in
# every SPICE reader); SPICE pins keep their names.
proc ::wovel::spice_pin_name {pin} {
    return [string map {: _ / _} $pin]
}

proc ::wovel::spice_safe_name {name} {
    return [regsub -all {[^A-Za-z0-9_.\-\[\]]} $name _]
}

proc ::wovel::usage_error {msg} {
    return -code error -errorcode {WOVEL USAGE} $msg
}

# Option values, checked before any file is read or written. Whole numbers are decimal (no
# octal: "010" is ten), -rdrive takes SPICE suffixes (1k), -tol a plain decimal.
proc ::wovel::parse_order {text} {
    if {![regexp {^[0-9]{1,6}$} $text] || [scan $text %d] < 1} {
        usage_error "-order must be a whole number from 1 to 999999, got '$text'"
    }
    return [scan $text %d]
}

proc ::wovel::parse_tol {text} {
    load_kernel
    if {[catch {::wovelkern::parse_number spef $text} v] || !($v > 0.0 && $v < 1.0)} {
        usage_error "-tol must be a number between 0 and 1 (0.001 is 0.1 %), got '$text'"
    }
    return $v
}

proc ::wovel::parse_rdrive {text} {
    if {[catch {parse_spice_number $text} v] || $v < 0} {
        usage_error "-rdrive must be a resistance >= 0 ohm (SPICE suffixes allowed), got '$text'"
    }
    return [expr {double($v)}]
}

# The input, then the output places (::wovel::check_out_files): checked before anything is read,
# so that nothing is left behind.
proc ::wovel::check_paths {in out report} {
    if {$in eq "" || ![file exists $in]} { usage_error "input '$in' does not exist" }
    if {[file isdirectory $in]} { usage_error "input '$in' is a folder, not a file" }
    if {![file readable $in]} { usage_error "input '$in' is not readable" }
    if {$out eq ""} { usage_error "-out is required" }
    check_out_files [list -out $out -report $report] [list "input file" $in]
}

# reduce_net NET ?-order N? ?-tol T? ?-rdrive OHMS? ?-method sct|prima?
# Without -order, q grows until the reduced model's step response (its own poles and residues,
# behind -rdrive) moves by less than -tol at every sink between q and q + 1.
proc ::wovel::reduce_net {net args} {
    variable default_tol
    variable max_q
    set opts [::wovel::options [dict create -order "" -tol $default_tol -rdrive 0.0 -method ""] $args]
    set m [llength [dict get $net pins]]
    set kopts [list -rdrive [dict get $opts -rdrive] -max_q $max_q -tol [dict get $opts -tol]]
    if {[dict get $opts -order] ne ""} {
        set order [dict get $opts -order]
        if {![string is integer -strict $order] || $order < 1} {
            usage_error "order must be a positive integer, got '$order'"
        }
        set q [expr {$order / $m}]
        if {$q < 1} {
            return -code error -errorcode {WOVEL ORDER} "order $order is below the port count $m of net '[dict get $net name]': q = floor(order/ports) = 0 block iterations"
        }
        lappend kopts -q $q
    }
    # Default method: the split congruence on a net with inductors, PRIMA otherwise (on an RC
    # net the two are the same congruence).
    set method [dict get $opts -method]
    if {$method eq ""} { set method [expr {[dict get $net nind] > 0 ? "sct" : "prima"}] }
    lappend kopts -method $method
    set red [::wovelkern::reduce [dict get $net handle] {*}$kopts]
    dict set red order [expr {[dict get $red automatic] ? [dict get $red q] * $m : [dict get $opts -order]}]
    dict set red tol [dict get $opts -tol]
    # What the method claims at s0 = 0 (README, "RLC nets"): 2q moments for PRIMA on RC and for
    # SCT, q for PRIMA on an RLC net.
    dict set red claimed_moments [dict get $red claimed]
    return $red
}

# Pins as SPICE names. A pin that would be SPICE ground, hold a comment character or a
# parameter's '=', or that becomes the same node as another pin (SPICE folds case; ':' and '/'
# become '_'), is an error at the pin's own line: the deck could not keep it as a pin.
proc ::wovel::spice_pins {net} {
    set seen [dict create]
    set out {}
    foreach p [dict get $net pins] line [dict get $net pin_lines] {
        set s [spice_pin_name $p]
        set k [string tolower $s]
        set where "[dict get $net file]:$line"
        if {$k in {0 gnd}} {
            return -code error -errorcode {WOVEL NAMES} "$where: pin '$p' would be SPICE ground ('0' and 'gnd' are ground): it cannot be a pin of the written subckt"
        }
        if {[string first ";" $s] >= 0} {
            return -code error -errorcode {WOVEL NAMES} "$where: pin '$p' cannot be a SPICE node: ';' starts a comment in SPICE"
        }
        if {[string index $s 0] eq "\$"} {
            return -code error -errorcode {WOVEL NAMES} "$where: pin '$p' cannot be a SPICE node: a word starting with '\$' is a comment in SPICE"
        }
        if {[string first "=" $s] >= 0} {
            return -code error -errorcode {WOVEL NAMES} "$where: pin '$p' cannot be a SPICE node: '=' makes it a parameter in SPICE"
        }
        if {[dict exists $seen $k]} {
            return -code error -errorcode {WOVEL NAMES} "$where: pins '[dict get $seen $k]' and '$p' of net '[dict get $net name]' are the same SPICE node '$s' (SPICE folds case; ':' and '/' become '_')"
        }
        dict set seen $k $p
        lappend out $s
    }
    return $out
}

# Internal node names that no pin uses: <prefix>1, <prefix>2, ...
proc ::wovel::internal_prefix {pins} {
    set prefix w
    while {1} {
        set clash 0
        foreach p $pins { if {[regexp "^${prefix}\[0-9\]+\$" [string tolower $p]]} { set clash 1 } }
        if {!$clash} { return $prefix }
        append prefix w
    }
}

# The reduced model as one .subckt with the input's name and pins in the input's order. Reduced
# node k < ports is pin k; the others are internal states. Elements by stamp inversion: an
# off-diagonal entry M_ij becomes an element of value -M_ij between i and j, the row sum an
# element to ground. For a net without resistors to ground the pins' rows of G sum to zero by
# construction (the port block is the net's DC admittance), so no resistor to ground is written
# at a pin (the printed rounding would only add noise); each internal state has its own.
# Returns {text elements}.
proc ::wovel::reduced_spice_text {net red} {
    set pins [spice_pins $net]
    set prefix [internal_prefix $pins]
    set r [dict get $red size]
    set names $pins
    for {set k [llength $pins]} {$k < $r} {incr k} { lappend names "$prefix[expr {$k - [llength $pins] + 1}]" }
    set G [dict get $red G]
    set C [dict get $red C]
    set lines {}
    lappend lines "* Reduced by Wovel (block Arnoldi at s0 = 0, port-preserving congruence)."
    lappend lines "* source: [file tail [dict get $net file]] net [dict get $net name] ([dict get $net format]), driver [dict get $net driver]"
    lappend lines "* method [dict get $red method], order [dict get $red order] ([expr {[dict get $red automatic] ? "chosen" : "given"}]), ports [dict get $red ports], q [dict get $red q], reduced nodes $r, claims m0..m[expr {[dict get $red claimed_moments] - 1}]"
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
        if {($i >= [dict get $red ports] || ![dict get $red laplacian]) && $gsum != 0.0} {
            lappend lines [format "R%d %s 0 %.17g" [incr nr] [lindex $names $i] [expr {1.0 / $gsum}]]
        }
        set csum 0.0
        foreach c $crow { set csum [expr {$csum + $c}] }
        if {$csum != 0.0} {
            lappend lines [format "C%d %s 0 %.17g" [incr nc] [lindex $names $i] $csum]
        }
    }
    # SCT: each reduced current is an inductor from its own node to ground (Ê = [0; I; 0]).
    set nl 0
    foreach ind [dict get $red inductors] {
        lassign $ind node henries
        lappend lines [format "L%d %s 0 %.17g" [incr nl] [lindex $names $node] $henries]
    }
    # PRIMA on an RLC net: the skew part of Ĝ, current S_ij v_j leaving node i.
    set ng 0
    foreach g [dict get $red vccs] {
        lassign $g i j siemens
        lappend lines [format "G%d %s 0 %s 0 %.17g" [incr ng] [lindex $names $i] [lindex $names $j] $siemens]
    }
    lappend lines ".ends [spice_safe_name [dict get $net name]]"
    return [list "[join $lines \n]\n" [expr {$nr + $nc + $nl + $ng}]]
}

# The input net unchanged, as a .subckt with the same name and pins (internal nodes renamed).
proc ::wovel::kept_spice_text {net} {
    set pins [spice_pins $net]
    set prefix [internal_prefix $pins]
    set map [dict create 0 0]
    foreach p [dict get $net pins] s $pins { dict set map $p $s }
    set k 0
    set lines {}
    lappend lines "* Kept by Wovel: a reduced model would not have fewer nodes and fewer elements."
    lappend lines "* source: [file tail [dict get $net file]] net [dict get $net name] ([dict get $net format]), driver [dict get $net driver]"
    lappend lines ".subckt [spice_safe_name [dict get $net name]] [join $pins]"
    set count [dict create R 0 C 0 L 0 K 0 G 0]
    foreach e [net_elements $net] {
        set kind [lindex $e 0]
        switch -- $kind {
            K {
                # Inductors are renamed L1, L2, ... in their order: K names them by index.
                lassign $e kind ia ib kval
                dict incr count K
                lappend lines [format "K%d L%d L%d %.17g" [dict get $count K] [expr {$ia + 1}] [expr {$ib + 1}] $kval]
                continue
            }
            G {
                lassign $e kind a b c d value
                set nodes [list $a $b $c $d]
            }
            default {
                lassign $e kind a b value
                set nodes [list $a $b]
            }
        }
        set mapped {}
        foreach n $nodes {
            if {![dict exists $map $n]} { dict set map $n $prefix[incr k] }
            lappend mapped [dict get $map $n]
        }
        dict incr count $kind
        lappend lines [format "%s%d %s %.17g" $kind [dict get $count $kind] [join $mapped] $value]
    }
    lappend lines ".ends [spice_safe_name [dict get $net name]]"
    return "[join $lines \n]\n"
}

proc ::wovel::rel_err {ref val} {
    if {$ref == 0.0} { return [expr {$val == 0.0 ? 0.0 : Inf}] }
    return [expr {abs($val - $ref) / abs($ref)}]
}

# The report: per sink Elmore and m1..mK of the original (from the reduction's own
# factorisation) and of the written deck, relative errors, the step metrics behind the order
# choice, and passivity numbers of the written deck.
proc ::wovel::reduction_report {net red back rdrive {status reduced} {sizes {}}} {
    # m1..mK are the claimed moments past m0 (the gate's list); Elmore needs m1 even when PRIMA on
    # an RLC net at q = 1 claims m0 only.
    set K [expr {[dict get $red claimed_moments] - 1}]
    set Kc [expr {max($K, 1)}]
    set mo [dict create]
    foreach p [dict get $net pins] m [dict get $red moments] { dict set mo $p $m }
    # Quiet lines are held at 0 V at their first pin on the written deck as on the input.
    set held [dict get $red held]
    set mr [net_moments $back $Kc $rdrive $held]
    set heldPins [lmap h $held {lindex [dict get $net pins] $h}]
    set sinks {}
    set peaks [expr {[dict exists $red peak] ? [dict get $red peak] : [lrepeat [llength [dict get $net pins]] 0.0]}]
    foreach p [dict get $net pins] delay [dict get $red delay] slew [dict get $red slew] peak $peaks {
        if {$p eq [dict get $net driver] || $p in $heldPins} continue
        set ma [dict get $mo $p]
        set mb [dict get $mr [lindex [dict get $back pins] [lsearch -exact [dict get $net pins] $p]]]
        set a [lrange $ma 1 $K]
        set b [lrange $mb 1 $K]
        set ea [expr {-[lindex $ma 1]}]
        set eb [expr {-[lindex $mb 1]}]
        lappend sinks [dict create pin $p \
            elmore [dict create original $ea reduced $eb rel_err [rel_err $ea $eb]] \
            moments [dict create original $a reduced $b rel_err [lmap x $a y $b {rel_err $x $y}]] \
            step [dict create delay $delay slew $slew peak $peak]]
    }
    set passivity [dict create]
    # The check is dense; a kept net is the input itself, every R, C and L positive and every
    # coupled inductance matrix positive definite (the readers check both): passive by
    # construction. Above kept_passivity_states states it is not run (on a 903-state coupled
    # bus the even pencil's QZ took minutes to prove nothing new).
    variable kept_passivity_states
    set states [expr {[dict get $back nnodes] + [dict get $back nind]}]
    if {($status eq "kept" && $states > $kept_passivity_states) ||
            [catch {::wovelkern::passivity [dict get $back handle]} pas opts]} {
        if {$status ne "kept" || ($states <= $kept_passivity_states && [dict get $opts -errorcode] ne {WOVELKERN TOOBIG})} {
            return -options $opts $pas
        }
        foreach k {re_y_ratio re_y_omega re_y_lambda_min crossings band_ratio g_sym_min_eig c_min_eig reciprocity} { dict set passivity $k "" }
        dict set passivity by_construction 1
    } else {
        foreach k {re_y_ratio re_y_omega re_y_lambda_min crossings band_ratio g_sym_min_eig c_min_eig} {
            dict set passivity $k [dict get $pas $k]
        }
        # Reciprocity of the written deck: max|Y - Y^T| / max|Y| at 0.1, 1 and 10 over the
        # largest Elmore delay (the voltage-driven Y exists also for nets with no DC path to ground).
        set tmax 0.0
        foreach sk $sinks { set tmax [expr {max($tmax, abs([dict get $sk elmore original]))}] }
        if {$tmax > 0} {
            set worst 0.0
            set omegas [lmap f {0.1 1.0 10.0} {expr {$f / $tmax}}]
            foreach w $omegas {
                set worst [expr {max($worst, [reciprocity_residual [::wovelkern::port_admittance [dict get $back handle] $w]])}]
            }
            dict set passivity reciprocity $worst
        } else {
            dict set passivity reciprocity 0.0
        }
    }
    set warnings [lmap w [dict get $net warnings] {dict merge [dict create file [dict get $net file]] $w}]
    return [dict create net [dict get $net name] driver [dict get $net driver] \
        ports [dict get $net pins] held $heldPins method [dict get $red method] status $status sizes $sizes order [dict get $red order] q [dict get $red q] \
        order_choice [dict create mode [expr {[dict get $red automatic] ? "automatic" : "given"}] \
            tol [dict get $red tol] last_change [dict get $red last_change] steps [dict get $red steps]] \
        basis [dict get $red basis] reduced_size [dict get $red size] rdrive $rdrive \
        claimed_moments [dict get $red claimed_moments] sinks $sinks passivity $passivity warnings $warnings]
}

# max |Y - Y^T| / max |Y| of {Re Im} from ::wovelkern::port_admittance.
proc ::wovel::reciprocity_residual {y} {
    lassign $y re im
    set n [llength $re]
    set big 0.0
    set asym 0.0
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set a [lindex $re $i $j]; set b [lindex $im $i $j]
            set big [expr {max($big, hypot($a, $b))}]
            set asym [expr {max($asym, hypot($a - [lindex $re $j $i], $b - [lindex $im $j $i]))}]
        }
    }
    return [expr {$big > 0 ? $asym / $big : 0.0}]
}

proc ::wovel::json_number {x} {
    if {$x eq ""} { return null }
    if {[string is integer -strict $x]} { return [expr {$x}] }
    if {$x eq "Inf" || $x eq "-Inf" || $x eq "NaN"} { return null }
    return [format %.12g $x]
}

proc ::wovel::report_json {rep} {
    package require json::write
    ::json::write indented 1
    ::json::write aligned 0
    set S ::json::write::string
    set N ::wovel::json_number
    set sinks {}
    foreach sk [dict get $rep sinks] {
        set e [dict get $sk elmore]
        set mm [dict get $sk moments]
        lappend sinks [::json::write object pin [$S [dict get $sk pin]] \
            elmore [::json::write object original [$N [dict get $e original]] reduced [$N [dict get $e reduced]] \
                rel_err [$N [dict get $e rel_err]]] \
            moments [::json::write object \
                original [::json::write array {*}[lmap x [dict get $mm original] {$N $x}]] \
                reduced [::json::write array {*}[lmap x [dict get $mm reduced] {$N $x}]] \
                rel_err [::json::write array {*}[lmap x [dict get $mm rel_err] {$N $x}]]] \
            step [::json::write object delay [$N [dict get $sk step delay]] slew [$N [dict get $sk step slew]] \
                peak [$N [dict get $sk step peak]]]]
    }
    set p [dict get $rep passivity]
    set pas {}
    foreach k [dict keys $p] { lappend pas $k [$N [dict get $p $k]] }
    set oc [dict get $rep order_choice]
    set steps [lmap s [dict get $oc steps] {
        ::json::write object q [$N [dict get $s q]] size [$N [dict get $s size]] \
            delay_change [$N [dict get $s delay_change]] slew_change [$N [dict get $s slew_change]]
    }]
    set sizes {}
    dict for {k v} [dict get $rep sizes] { lappend sizes $k [$N $v] }
    set warnings [lmap w [dict get $rep warnings] {
        ::json::write object file [$S [dict get $w file]] line [$N [dict get $w line]] kind [$S [dict get $w kind]] \
            message [$S [dict get $w message]]
    }]
    return "[::json::write object \
        net [$S [dict get $rep net]] driver [$S [dict get $rep driver]] \
        ports [::json::write array {*}[lmap x [dict get $rep ports] {$S $x}]] \
        held [::json::write array {*}[lmap x [dict get $rep held] {$S $x}]] method [$S [dict get $rep method]] \
        status [$S [dict get $rep status]] sizes [::json::write object {*}$sizes] \
        order [$N [dict get $rep order]] q [$N [dict get $rep q]] \
        order_choice [::json::write object mode [$S [dict get $oc mode]] tol [$N [dict get $oc tol]] \
            last_change [$N [dict get $oc last_change]] steps [::json::write array {*}$steps]] \
        basis [$S [dict get $rep basis]] reduced_size [$N [dict get $rep reduced_size]] \
        claimed_moments [$N [dict get $rep claimed_moments]] rdrive [$N [dict get $rep rdrive]] \
        sinks [::json::write array {*}$sinks] passivity [::json::write object {*}$pas] \
        warning_count [llength [dict get $rep warnings]] warnings [::json::write array {*}$warnings]]\n"
}

# The stdout summary: formatted numbers only, so that it can serve as a golden report.
proc ::wovel::report_text {rep} {
    set out {}
    lappend out [format "net %s  driver %s  ports %d  method %s  order %d  q %d  reduced nodes %d  claimed m0..m%d  rdrive %g ohm" \
        [dict get $rep net] [dict get $rep driver] [llength [dict get $rep ports]] [dict get $rep method] [dict get $rep order] \
        [dict get $rep q] [dict get $rep reduced_size] [expr {[dict get $rep claimed_moments] - 1}] [dict get $rep rdrive]]
    if {[llength [dict get $rep held]]} { lappend out "held at 0 V (quiet lines, their drivers at rest): [join [dict get $rep held] {, }]" }
    set sz [dict get $rep sizes]
    lappend out [format "%s: input %d nodes %d elements, written %d nodes %d elements" [dict get $rep status] \
        [dict get $sz input_nodes] [dict get $sz input_elements] [dict get $sz output_nodes] [dict get $sz output_elements]]
    set oc [dict get $rep order_choice]
    if {[dict get $oc mode] eq "automatic"} {
        lappend out [format "order chosen: q %d, last change of delay or slew %.2e (tol %.2e), basis %s" \
            [dict get $rep q] [dict get $oc last_change] [dict get $oc tol] [dict get $rep basis]]
    } else {
        lappend out "order given, basis [dict get $rep basis]"
    }
    lappend out [format "%-14s %14s %14s %10s %14s %12s %12s" sink "elmore orig ps" "elmore red ps" "rel err" "worst m_k err" "step 50% ps" "20-80% ps"]
    foreach sk [dict get $rep sinks] {
        set e [dict get $sk elmore]
        set worst 0.0
        set wk 1
        set k 0
        foreach r [dict get $sk moments rel_err] {
            incr k
            if {$r > $worst} { set worst $r; set wk $k }
        }
        lappend out [format "%-14s %14.6f %14.6f %10.2e %9.2e (m%d) %12.4f %12.4f" [dict get $sk pin] \
            [expr {[dict get $e original] * 1e12}] [expr {[dict get $e reduced] * 1e12}] [dict get $e rel_err] $worst $wk \
            [expr {[dict get $sk step delay] * 1e12}] [expr {[dict get $sk step slew] * 1e12}]]
    }
    set p [dict get $rep passivity]
    if {[dict exists $p by_construction]} {
        lappend out "passivity: the input net unchanged, every R, C and L positive and coupled inductances positive definite (passive by construction)"
    } else {
        lappend out [format "passivity: re_y_ratio %.2e at %.3e rad/s (lambda_min %.2e S), crossings %d, band_ratio %.2e, min eig(G+G') %.2e, min eig(C) %.2e, reciprocity %.2e" \
            [dict get $p re_y_ratio] [dict get $p re_y_omega] [dict get $p re_y_lambda_min] [dict get $p crossings] \
            [dict get $p band_ratio] [dict get $p g_sym_min_eig] [dict get $p c_min_eig] [dict get $p reciprocity]]
    }
    if {[llength [dict get $rep warnings]]} { lappend out "warnings: [llength [dict get $rep warnings]] (see stderr and the JSON report)" }
    return "[join $out \n]\n"
}

proc ::wovel::print_warnings {net} {
    foreach w [dict get $net warnings] {
        puts stderr "wovel: warning: [dict get $net file]:[dict get $w line]: [dict get $w message]"
    }
}

# The whole job behind `wovel reduce`: check every option and path, read IN, reduce and write.
# reduce_file IN -out OUT.sp ?-order N? ?-tol T? ?-net NAME? ?-driver PIN? ?-rdrive OHMS? ?-report F?
proc ::wovel::reduce_file {in args} {
    set opts [check_reduce_options $in $args]
    set ropts {}
    foreach k {-net -driver} { if {[dict get $opts $k] ne ""} { lappend ropts $k [dict get $opts $k] } }
    set net [read_net $in {*}$ropts]
    try {
        print_warnings $net
        set done [reduce_and_write $net {*}[dict remove $opts -net -driver]]
        free_net [dict get $done back]
    } finally {
        free_net $net
    }
    return [dict get $done report]
}

# Option values and output paths of reduce_file, all checked before anything is read.
proc ::wovel::check_reduce_options {in argl} {
    set opts [::wovel::options [dict create -order "" -tol "" -net "" -driver "" -rdrive 0 -method "" -out "" -report ""] $argl]
    if {[dict get $opts -order] ne ""} {
        if {[dict get $opts -tol] ne ""} { usage_error "give -order (a fixed order) or -tol (the automatic order's tolerance), not both" }
        dict set opts -order [parse_order [dict get $opts -order]]
    }
    if {[dict get $opts -tol] ne ""} { dict set opts -tol [parse_tol [dict get $opts -tol]] } else { dict unset opts -tol }
    dict set opts -rdrive [parse_rdrive [dict get $opts -rdrive]]
    if {[dict get $opts -method] ni {"" sct prima}} { usage_error "-method must be sct or prima, got '[dict get $opts -method]'" }
    check_paths $in [dict get $opts -out] [dict get $opts -report]
    return $opts
}

# Elements of an input as written: R, C, L, K and G lines.
proc ::wovel::input_elements {net} {
    return [expr {[dict get $net nres] + [dict get $net ncap] + [dict get $net nind] + [dict get $net nmut] + [dict get $net nvccs]}]
}

# reduce_and_write NET -out OUT.sp ?-order N? ?-tol T? ?-rdrive OHMS? ?-method sct|prima? ?-report OUT.json?
# Returns {report REP back NET red RED}: the report, the written deck as read back (a handle the
# caller frees) and the reduction. OUT and the report are written through temporary files and
# renamed only once everything has been computed and the deck reads back with the input's name
# and pins.
proc ::wovel::reduce_and_write {net args} {
    set opts [::wovel::options [dict create -order "" -tol "" -out "" -rdrive 0 -report "" -method ""] $args]
    if {[dict get $opts -out] eq ""} { usage_error "-out is required" }
    set rd [expr {double([dict get $opts -rdrive])}]
    set ropts [list -order [dict get $opts -order] -rdrive $rd -method [dict get $opts -method]]
    if {[dict get $opts -tol] ne ""} { lappend ropts -tol [dict get $opts -tol] }
    set red [reduce_net $net {*}$ropts]
    lassign [reduced_spice_text $net $red] text elements
    set sizes [dict create input_nodes [dict get $net nnodes] \
        input_elements [input_elements $net] \
        output_nodes [dict get $red size] output_elements $elements]
    set status reduced
    if {[dict get $red size] >= [dict get $net nnodes] || $elements >= [dict get $sizes input_elements]} {
        set status kept
        set text [kept_spice_text $net]
        dict set sizes output_nodes [dict get $net nnodes]
        dict set sizes output_elements [dict get $sizes input_elements]
    }
    set out [dict get $opts -out]
    set tmps {}
    try {
        set tmp [temp_beside $out]
        lappend tmps $tmp $out
        write_file $tmp $text $out
        if {[catch {read_net $tmp -allow_negative 1 -driver [spice_pin_name [dict get $net driver]]} back]} {
            return -code error -errorcode {WOVEL WRITER} "the deck written for $out does not read back: [string map [list $tmp $out] $back]"
        }
        if {[string tolower [dict get $back name]] ne [string tolower [spice_safe_name [dict get $net name]]] ||
            [string tolower [dict get $back pins]] ne [string tolower [spice_pins $net]]} {
            free_net $back
            return -code error -errorcode {WOVEL WRITER} "the deck written for $out reads back as '[dict get $back name]' with pins [dict get $back pins]"
        }
        dict set back file $out
        set rep [reduction_report $net $red $back $rd $status $sizes]
        if {[dict get $opts -report] ne ""} {
            set rtmp [temp_beside [dict get $opts -report]]
            lappend tmps $rtmp [dict get $opts -report]
            write_file $rtmp [report_json $rep] [dict get $opts -report]
        }
        foreach {t final} $tmps { commit_file $t $final }
        set tmps {}
    } finally {
        foreach {t final} $tmps { file delete -force $t }
    }
    return [dict create report $rep back $back red $red]
}
