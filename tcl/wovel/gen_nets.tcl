# Test-net generator: RC nets drawn on sky130 metal with the R and C per um of the corner's tech
# LEF, written both as a SPICE .subckt and as SPEF so that every reader and every delay engine of
# the project sees the same wire. The committed copies in tests/cases/ are this code's output.
namespace eval ::wovel::gen {
    # Longest wire piece one pi cell stands for: short enough that the ladder's delay is within
    # a fraction of a percent of the distributed line's.
    variable max_cell_um 10.0

    # Geometry in um. A node named inst:pin is a cell pin, any other name an internal node.
    # "sink" pins are named s1, s2, ... afterwards, nearest first by Elmore delay, so the numbering
    # holds whatever the layer values are.
    # tree: one sink taps the met2 trunk early and two share its far end, so the three paths
    # share different amounts of resistance and a reducer must keep a real branch; 2500 um.
    # Layer changes go through one cut whose RESISTANCE the tech LEF gives. Pin access (li1, mcon)
    # is left out: a pin sits on the metal of its wire, as in a routed net's SPEF.
    variable nets {
        tree {
            {wire drv:Y a met2 300}
            {via a a1 met2 met1}
            {wire a1 sink:A met1 150}
            {wire a b met2 250}
            {via b b1 met2 met1}
            {wire b1 sink:A met1 600}
            {wire b1 sink:A met1 1200}
        }
        line {
            {wire drv:Y sink:A met1 3000}
        }
    }
    # Every how many resistors a value is written in kohm, and a line broken with '+', so that the
    # committed files exercise those SPICE forms at fixed places.
    variable kohm_every 25
    variable cont_every 40
}

# Value rounded to 10 significant digits, as {digits exponent}: value = d.ddddddddd x 10^exponent.
proc ::wovel::gen::Digits {v} {
    if {!($v > 0)} {
        return -code error -errorcode {WOVEL GEN} "value $v is not positive"
    }
    regexp {^(\d)\.(\d{9})e([+-]\d+)$} [format %.9e $v] -> a b e
    return [list $a$b [scan $e %d]]
}

# The rounded value in units of 10^shift as a plain decimal (no exponent), trailing zeros cut.
# Both files print the same digit string this way, so a reader of either gets the same double.
proc ::wovel::gen::Decimal {dg shift} {
    lassign $dg digits e
    set e [expr {$e - $shift}]
    if {$e >= 9} {
        return $digits[string repeat 0 [expr {$e - 9}]]
    } elseif {$e >= 0} {
        set s [string range $digits 0 $e].[string range $digits $e+1 end]
    } else {
        set s 0.[string repeat 0 [expr {-$e - 1}]]$digits
    }
    return [string trimright [string trimright $s 0] .]
}

proc ::wovel::gen::Value {dg} {
    return [expr {double([Decimal $dg 0])}]
}

# Per-um R (ohm) and C (fF) of a minimum-width wire on LAYER, from the tech LEF dict.
proc ::wovel::gen::PerUm {layers layer} {
    if {![dict exists $layers $layer]} {
        return -code error -errorcode {WOVEL GEN} "tech LEF has no routing layer $layer"
    }
    dict with layers $layer {}
    return [list [expr {$rpersq / $width}] [expr {($cpersqdist * $width + 2.0 * $edgecap) * 1000.0}]]
}

# Returns {order res cap}: order the nodes in creation order (the driver pin first), res a list
# {a b digits comment}, cap a dict node -> fF (unrounded sums of the pi halves). Internal nodes
# are numbered 1, 2, ... in creation order, so numbers run along each wire; pins keep inst:pin.
proc ::wovel::gen::Build {geometry layers cuts} {
    variable max_cell_um
    set res {}
    set cap [dict create]
    set order {}
    set alias [dict create]
    set next 0
    set sinkno 0
    foreach edge $geometry {
        lassign $edge kind from to
        if {![dict exists $alias $from]} {
            if {![string match *:* $from] || [llength $order]} {
                return -code error -errorcode {WOVEL GEN} "edge '$edge' starts at '$from', which no earlier edge reached"
            }
            dict set alias $from $from
            lappend order $from
            dict set cap $from 0.0
        }
        if {$to ne "sink:A" && [dict exists $alias $to]} {
            return -code error -errorcode {WOVEL GEN} "node '$to' is reached twice: the net must be a tree"
        }
        set a [dict get $alias $from]
        switch -- $kind {
            via {
                lassign [lrange $edge 3 4] la lb
                set cut ""
                dict for {c d} $cuts {
                    if {[lsort [list [dict get $d below] [dict get $d above]]] eq [lsort [list $la $lb]]} {
                        set cut $c
                    }
                }
                if {$cut eq ""} {
                    return -code error -errorcode {WOVEL GEN} "tech LEF gives no cut with a RESISTANCE between $la and $lb"
                }
                set segs [list [list [dict get $cuts $cut resistance] 0.0 "via $cut ($la-$lb): one cut, tech LEF RESISTANCE"]]
            }
            wire {
                lassign [lrange $edge 3 4] layer len
                lassign [PerUm $layers $layer] r c
                set ncell [expr {int(ceil($len / $max_cell_um - 1e-9))}]
                set cl [expr {double($len) / $ncell}]
                set segs [list [list [expr {$r * $cl}] [expr {$c * $cl}] "$layer $len um, $ncell cells of [format %g $cl] um"]]
                for {set k 1} {$k < $ncell} {incr k} {
                    lappend segs [list [expr {$r * $cl}] [expr {$c * $cl}] ""]
                }
            }
            default {
                return -code error -errorcode {WOVEL GEN} "unknown edge kind '$kind'"
            }
        }
        set prev $a
        set k 0
        foreach seg $segs {
            lassign $seg rv cv comment
            if {[incr k] < [llength $segs] || ![string match *:* $to]} {
                set node [incr next]
            } elseif {$to eq "sink:A"} {
                set node sink[incr sinkno]:A
            } else {
                set node $to
            }
            dict set cap $node 0.0
            lappend order $node
            lappend res [list $prev $node [Digits $rv] $comment]
            dict set cap $prev [expr {[dict get $cap $prev] + $cv / 2.0}]
            dict set cap $node [expr {[dict get $cap $node] + $cv / 2.0}]
            set prev $node
        }
        if {$to ne "sink:A"} {
            dict set alias $to $prev
        }
    }
    return [list $order $res $cap]
}

# Elmore delay (s) from the driver (ideal step, no driver resistance) to every node; R in ohm,
# C in fF. The root is the first node.
proc ::wovel::gen::Elmore {order res capv} {
    set root [lindex $order 0]
    set adj [dict create]
    foreach r $res {
        lassign $r a b v
        dict lappend adj $a [list $b $v]
        dict lappend adj $b [list $a $v]
    }
    # Preorder from the root; parents and R to the parent.
    set pre [list $root]
    set parent [dict create $root ""]
    set rup [dict create $root 0.0]
    for {set i 0} {$i < [llength $pre]} {incr i} {
        set n [lindex $pre $i]
        if {![dict exists $adj $n]} continue
        foreach e [dict get $adj $n] {
            lassign $e m v
            if {[dict exists $parent $m]} continue
            dict set parent $m $n
            dict set rup $m $v
            lappend pre $m
        }
    }
    set down [dict create]
    foreach n $pre { dict set down $n [dict get $capv $n] }
    foreach n [lreverse $pre] {
        set p [dict get $parent $n]
        if {$p ne ""} { dict set down $p [expr {[dict get $down $p] + [dict get $down $n]}] }
    }
    set td [dict create $root 0.0]
    foreach n [lrange $pre 1 end] {
        dict set td $n [expr {[dict get $td [dict get $parent $n]] + [dict get $rup $n] * [dict get $down $n] * 1e-15}]
    }
    return $td
}

# Everything both files need: pins in order, rounded values, names.
proc ::wovel::gen::Model {name geometry layers cuts} {
    lassign [Build $geometry $layers $cuts] order res cap
    # Values are rounded once here; every later number (totals, delays, both files) uses these.
    set capd [dict create]
    set capv [dict create]
    foreach n $order {
        set c [dict get $cap $n]
        if {$c > 0} {
            dict set capd $n [Digits $c]
            dict set capv $n [Value [dict get $capd $n]]
        } else {
            dict set capv $n 0.0
        }
    }
    set resv {}
    foreach r $res {
        lappend resv [list [lindex $r 0] [lindex $r 1] [Value [lindex $r 2]]]
    }
    set td [Elmore $order $resv $capv]
    set sinks [lsearch -all -inline -glob $order sink*:A]
    set sinks [lsort -command [list ::apply {{td a b} {
        expr {[dict get $td $a] < [dict get $td $b] ? -1 : [dict get $td $a] > [dict get $td $b] ? 1 : 0}
    }} $td] $sinks]
    set rename [dict create]
    set i 0
    foreach s $sinks { dict set rename $s "s[incr i]:A" }
    set ren [list ::apply {{rename n} {
        expr {[dict exists $rename $n] ? [dict get $rename $n] : $n}
    }} $rename]
    set delays {}
    foreach s $sinks { lappend delays [dict get $rename $s] [dict get $td $s] }
    set o {}
    foreach n $order { lappend o [{*}$ren $n] }
    set r2 {}
    foreach r $res {
        lset r 0 [{*}$ren [lindex $r 0]]
        lset r 1 [{*}$ren [lindex $r 1]]
        lappend r2 $r
    }
    set c2 [dict create]
    dict for {n d} $capd { dict set c2 [{*}$ren $n] $d }
    set pins [list drv:Y {*}[lsort -dictionary [dict values $rename]]]
    return [dict create name $name order $o res $r2 cap $c2 pins $pins delays $delays]
}

proc ::wovel::gen::SpiceNode {n} {
    if {[string is integer -strict $n]} {
        return n$n
    }
    return [string map {: _} $n]
}

proc ::wovel::gen::SpefNode {n insts} {
    if {[string is integer -strict $n]} {
        return "*1:$n"
    }
    lassign [split $n :] inst pin
    return "*[expr {[lsearch -exact $insts $inst] + 2}]:$pin"
}

proc ::wovel::gen::Totals {m} {
    set rt 0.0
    foreach r [dict get $m res] { set rt [expr {$rt + [Value [lindex $r 2]]}] }
    set ct 0.0
    dict for {n d} [dict get $m cap] { set ct [expr {$ct + [Value $d]}] }
    return [list $rt $ct]
}

proc ::wovel::gen::Spice {m header} {
    variable kohm_every
    variable cont_every
    set name [dict get $m name]
    set out {}
    foreach h $header { lappend out "* $h" }
    set pins {}
    foreach p [dict get $m pins] { lappend pins [SpiceNode $p] }
    lappend out ".subckt $name [join $pins]"
    set k 0
    set inline_done 0
    foreach r [dict get $m res] {
        lassign $r a b dg comment
        incr k
        if {$comment ne ""} { lappend out "* $comment" }
        set ohm [Value $dg]
        if {$ohm >= 1000.0 || $k % $kohm_every == 0} {
            set v [Decimal $dg 3]k
        } else {
            set v [Decimal $dg 0]
        }
        set line "R$k [SpiceNode $a] [SpiceNode $b]"
        if {$k % $cont_every == 0} {
            lappend out $line "+ $v"
        } elseif {[string match via* $comment]} {
            lappend out "$line $v ; one cut"
        } elseif {$k == 1} {
            lappend out "$line $v \$ driver end"
        } else {
            lappend out "$line $v"
        }
    }
    lappend out "* node capacitance to ground: the pi halves of the adjacent cells"
    set k 0
    dict for {n dg} [dict get $m cap] {
        incr k
        if {$k == 2} {
            lappend out "C$k [SpiceNode $n]" "+ 0 [Decimal $dg 0]f"
        } else {
            lappend out "C$k [SpiceNode $n] 0 [Decimal $dg 0]f"
        }
    }
    lappend out ".ends $name"
    return [join $out \n]\n
}

proc ::wovel::gen::Spef {m} {
    set name [dict get $m name]
    set insts {}
    foreach p [dict get $m pins] { lappend insts [lindex [split $p :] 0] }
    lassign [Totals $m] rt ct
    set out [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$name\"" \
        {*DATE "Wed Dec 16 00:00:00 2026"} \
        {*VENDOR "Wovel"} \
        {*PROGRAM "wovel gen_nets"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        {} \
        *NAME_MAP \
        "*1 $name"]
    set i 1
    foreach inst $insts { lappend out "*[incr i] $inst" }
    lappend out {} "*D_NET *1 [Decimal [Digits $ct] 0]" *CONN
    set dir O
    foreach p [dict get $m pins] {
        lappend out "*I [SpefNode $p $insts] $dir"
        set dir I
    }
    lappend out *CAP
    set k 0
    dict for {n dg} [dict get $m cap] {
        lappend out "[incr k] [SpefNode $n $insts] [Decimal $dg 0]"
    }
    lappend out *RES
    set k 0
    foreach r [dict get $m res] {
        lassign $r a b dg
        lappend out "[incr k] [SpefNode $a $insts] [SpefNode $b $insts] [Decimal $dg 0]"
    }
    lappend out *END
    return [join $out \n]\n
}

# Builds every net from the tech LEF of CORNER's RC pair. Returns dict NAME -> model, each with
# "delays" {pin seconds ...} nearest first and the header lines.
proc ::wovel::gen::models {args} {
    variable nets
    if {[llength $args] % 2 || [llength [lsearch -all -inline -exact -not [dict keys $args] -corner]]} {
        return -code error -errorcode {WOVEL GEN} "options: ?-corner CORNER?, got '$args'"
    }
    set opts [dict merge {-corner ss_n40C_1v44} $args]
    set corner [dict get $opts -corner]
    if {![dict exists $::wovel::config::rc_pair $corner]} {
        return -code error -errorcode {WOVEL GEN} "no RC pair for corner '$corner' (have: [dict keys $::wovel::config::rc_pair])"
    }
    set rel [dict get $::wovel::config::rc_pair $corner techlef]
    set lef [::wovel::config::pdk_path $rel]
    set layers [::wovel::techlef::read_layers $lef]
    set cuts [::wovel::techlef::read_cuts $lef]
    set out [dict create]
    dict for {name geometry} $nets {
        set m [Model $name $geometry $layers $cuts]
        set used {}
        foreach e $geometry {
            if {[lindex $e 0] eq "wire" && [lindex $e 3] ni $used} { lappend used [lindex $e 3] }
        }
        set h [list \
            "$name: RC test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl)." \
            "Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand)." \
            "corner $corner, tech LEF (relative to PDK_ROOT) $rel" \
            "Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um," \
            "pi cells of at most [format %g $::wovel::gen::max_cell_um] um, values rounded to 10 significant digits."]
        foreach l [lsort $used] {
            dict with layers $l {}
            lassign [PerUm $layers $l] r c
            lappend h [format "%s: RPERSQ %s ohm/sq, CPERSQDIST %s pF/um2, EDGECAPACITANCE %s pF/um, WIDTH %s um -> %s ohm/um, %s fF/um" \
                $l $rpersq $cpersqdist $edgecap $width [Decimal [Digits $r] 0] [Decimal [Digits $c] 0]]
        }
        if {[lsearch -index 0 $geometry via] >= 0} {
            dict for {c d} $cuts {
                if {[lsort [list [dict get $d below] [dict get $d above]]] eq [lsort $used]} {
                    lappend h "layer change through one $c cut: tech LEF RESISTANCE [dict get $d resistance] ohm; pin access vias left out"
                }
            }
        } else {
            lappend h "pin access vias left out"
        }
        lassign [Totals $m] rt ct
        set dl {}
        foreach {p t} [dict get $m delays] { lappend dl "[SpiceNode $p] [format %.4g [expr {$t * 1e12}]]" }
        lappend h "[llength [dict get $m order]] nodes, total R [Decimal [Digits $rt] 0] ohm, total C [Decimal [Digits $ct] 0] fF," \
            "Elmore delay (ps, ideal step at drv_Y): [join $dl {, }]"
        dict set m header $h
        dict set m totals [list $rt $ct]
        dict set out $name $m
    }
    return $out
}

# write_cases OUTDIR ?-corner CORNER? -> list of the files written.
proc ::wovel::gen::write_cases {outdir args} {
    file mkdir $outdir
    set written {}
    dict for {name m} [models {*}$args] {
        set sp [file join $outdir $name.sp]
        set spef [file join $outdir $name.spef]
        ::wovel::write_atomic $sp [Spice $m [dict get $m header]]
        ::wovel::write_atomic $spef [Spef $m]
        lappend written $sp $spef
    }
    return $written
}

# main ARGV: OUTDIR ?-corner CORNER?. Returns the process exit code.
proc ::wovel::gen::main {argv} {
    set usage "usage: generate.tcl OUTDIR ?-corner CORNER?"
    if {[llength $argv] % 2 != 1} {
        puts stderr $usage
        return 2
    }
    set outdir [lindex $argv 0]
    set opts [lrange $argv 1 end]
    foreach {k v} $opts {
        if {$k ne "-corner"} {
            puts stderr "unknown option '$k'\n$usage"
            return 2
        }
    }
    if {[catch {write_cases $outdir {*}$opts} files]} {
        puts stderr "generate: $files"
        return 1
    }
    foreach f $files { puts $f }
    return 0
}
