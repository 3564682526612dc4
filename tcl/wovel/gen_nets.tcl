# Test-net generator: RC and RLC nets drawn on sky130 metal with the R and C per um of the
# corner's tech LEF (coupling C from its OpenRCX rules, inductance from the LEF's geometry), written
# both as a SPICE .subckt and as SPEF so that every reader and every delay engine of the project
# sees the same wire. The committed copies in tests/cases/ are this code's output.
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

# Number of cells of a wire of LEN um (Build's OPTS: cell um, else at most max_cell_um each).
proc ::wovel::gen::Cells {len opts} {
    variable max_cell_um
    if {[dict exists $opts cell]} {
        return [expr {max(1, int(round($len / [dict get $opts cell])))}]
    }
    return [expr {int(ceil($len / $max_cell_um - 1e-9))}]
}

# Returns {order res cap ind}: order the nodes in creation order (the driver pin first), res a
# list {a b digits comment}, cap a dict node -> fF (unrounded sums of the pi halves), ind a list
# {a b digits comment} of series inductors (H). Internal nodes are numbered 1, 2, ... in creation
# order, so numbers run along each wire; pins keep inst:pin.
# A wire edge is {wire FROM TO LAYER LENGTH ?OPTS?}, OPTS a dict: cell (um per cell instead of at
# most max_cell_um), rl 1 (each cell is R then L in series, the cell's C in pi halves at its two
# ends). With LOOPS an edge may end at a node an earlier edge reached (a mesh); without, a second
# arrival is an error, since the tree walks of the callers would silently drop the loop.
proc ::wovel::gen::Build {geometry layers cuts {loops 0}} {
    set res {}
    set ind {}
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
        set close ""
        if {$to ne "sink:A" && [dict exists $alias $to]} {
            if {!$loops} {
                return -code error -errorcode {WOVEL GEN} "node '$to' is reached twice: the net must be a tree"
            }
            set close [dict get $alias $to]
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
                set segs [list [list [dict get $cuts $cut resistance] 0.0 "via $cut ($la-$lb): one cut, tech LEF RESISTANCE" ""]]
            }
            wire {
                lassign [lrange $edge 3 5] layer len opts
                lassign [PerUm $layers $layer] r c
                set ncell [Cells $len $opts]
                set cl [expr {double($len) / $ncell}]
                set lv ""
                set what "cells"
                if {[dict exists $opts rl] && [dict get $opts rl]} {
                    # The wire's partial self inductance spread evenly over its sections (see
                    # BusModel), so the sections add up to the whole wire's inductance.
                    set lv [expr {[WireL $layers $layer $len] / $ncell}]
                    set what "R-L sections"
                }
                set segs [list [list [expr {$r * $cl}] [expr {$c * $cl}] "$layer $len um, $ncell $what of [format %g $cl] um" $lv]]
                for {set k 1} {$k < $ncell} {incr k} {
                    lappend segs [list [expr {$r * $cl}] [expr {$c * $cl}] "" $lv]
                }
            }
            default {
                return -code error -errorcode {WOVEL GEN} "unknown edge kind '$kind'"
            }
        }
        set prev $a
        set k 0
        foreach seg $segs {
            lassign $seg rv cv comment lv
            set rto ""
            if {$lv ne ""} {
                set rto [incr next]
                dict set cap $rto 0.0
                lappend order $rto
            }
            if {[incr k] == [llength $segs] && $close ne ""} {
                set node $close
            } else {
                if {$k < [llength $segs] || ![string match *:* $to]} {
                    set node [incr next]
                } elseif {$to eq "sink:A"} {
                    set node sink[incr sinkno]:A
                } else {
                    set node $to
                }
                dict set cap $node 0.0
                lappend order $node
            }
            if {$lv ne ""} {
                lappend res [list $prev $rto [Digits $rv] $comment]
                lappend ind [list $rto $node [Digits $lv] $comment]
            } else {
                lappend res [list $prev $node [Digits $rv] $comment]
            }
            dict set cap $prev [expr {[dict get $cap $prev] + $cv / 2.0}]
            dict set cap $node [expr {[dict get $cap $node] + $cv / 2.0}]
            set prev $node
        }
        if {$to ne "sink:A" && $close eq ""} {
            dict set alias $to $prev
        }
    }
    return [list $order $res $cap $ind]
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

# Elmore delay (s) of every node of an RC graph with loops (a mesh), from an ideal step at the
# first node: T = G^-1 C 1 with the root held, by Gaussian elimination on sparse rows. Nodes are
# eliminated in breadth-first order from the root, which keeps the fill of a grid inside a band as
# wide as one front, so a few thousand nodes take well under a second in Tcl. R in ohm, C in fF.
proc ::wovel::gen::ElmoreSolve {order res capv} {
    set root [lindex $order 0]
    set adj [dict create]
    foreach r $res {
        lassign $r a b v
        if {!($v > 0)} {
            return -code error -errorcode {WOVEL GEN} "resistor $a-$b of $v ohm in a loop: no conductance solve"
        }
        dict lappend adj $a $b
        dict lappend adj $b $a
    }
    set bfs [list $root]
    set seen [dict create $root 1]
    for {set i 0} {$i < [llength $bfs]} {incr i} {
        foreach m [dict get $adj [lindex $bfs $i]] {
            if {![dict exists $seen $m]} { dict set seen $m 1; lappend bfs $m }
        }
    }
    if {[llength $bfs] != [llength $order]} {
        return -code error -errorcode {WOVEL GEN} "[expr {[llength $order] - [llength $bfs]}] node(s) have no resistive path to [lindex $order 0]"
    }
    set unk [lrange $bfs 1 end]
    foreach n $unk {
        set row($n) [dict create $n 0.0]
        set rhs($n) [expr {[dict get $capv $n] * 1e-15}]
    }
    foreach r $res {
        lassign $r a b v
        set g [expr {1.0 / $v}]
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $root} continue
            dict set row($p) $p [expr {[dict get $row($p) $p] + $g}]
            if {$q ne $root} {
                dict set row($p) $q [expr {([dict exists $row($p) $q] ? [dict get $row($p) $q] : 0.0) - $g}]
            }
        }
    }
    # Forward elimination: row(k) keeps only k and later nodes once its turn comes.
    foreach k $unk {
        set piv [dict get $row($k) $k]
        set later [dict remove $row($k) $k]
        dict for {i aik} $later {
            set f [expr {$aik / $piv}]
            set ri [dict remove $row($i) $k]
            dict for {j akj} $later {
                dict set ri $j [expr {([dict exists $ri $j] ? [dict get $ri $j] : 0.0) - $f * $akj}]
            }
            set row($i) $ri
            set rhs($i) [expr {$rhs($i) - $f * $rhs($k)}]
        }
    }
    set td [dict create $root 0.0]
    foreach k [lreverse $unk] {
        set s $rhs($k)
        dict for {j a} $row($k) {
            if {$j ne $k} { set s [expr {$s - $a * [dict get $td $j]}] }
        }
        dict set td $k [expr {$s / [dict get $row($k) $k]}]
    }
    return $td
}

# Everything both files need: pins in order, rounded values, names. LOOPS lets the geometry close
# loops (Build); the Elmore delays then come from the conductance solve instead of the tree walk.
proc ::wovel::gen::Model {name geometry layers cuts {loops 0}} {
    lassign [Build $geometry $layers $cuts $loops] order res cap ind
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
    # An inductor is a short for the first moment (Elmore does not depend on L).
    set edges $resv
    foreach l $ind { lappend edges [list [lindex $l 0] [lindex $l 1] 0.0] }
    if {[llength $edges] == [llength $order] - 1} {
        set td [Elmore $order $edges $capv]
    } else {
        set td [ElmoreSolve $order $edges $capv]
    }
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
    set l2 {}
    foreach r $ind {
        lset r 0 [{*}$ren [lindex $r 0]]
        lset r 1 [{*}$ren [lindex $r 1]]
        lappend l2 $r
    }
    set c2 [dict create]
    dict for {n d} $capd { dict set c2 [{*}$ren $n] $d }
    set pins [list drv:Y {*}[lsort -dictionary [dict values $rename]]]
    return [dict create name $name order $o res $r2 cap $c2 pins $pins delays $delays ind $l2 mut {} ccap {}]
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
    if {[dict exists $m ccap]} {
        foreach c [dict get $m ccap] { set ct [expr {$ct + [Value [lindex $c 2]]}] }
    }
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
    set k 0
    foreach l [expr {[dict exists $m ind] ? [dict get $m ind] : {}}] {
        lassign $l a b dg comment
        incr k
        if {$comment ne ""} { lappend out "* $comment: inductor of each section" }
        lappend out "L$k [SpiceNode $a] [SpiceNode $b] [Decimal $dg -12]p"
    }
    if {[dict exists $m mut] && [llength [dict get $m mut]]} {
        lappend out "* mutual inductance of facing sections: k = M/sqrt(L1 L2)"
        set k 0
        foreach c [dict get $m mut] {
            lassign $c i j dg
            lappend out "K[incr k] L$i L$j [Decimal $dg 0]"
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
    if {[dict exists $m ccap] && [llength [dict get $m ccap]]} {
        lappend out "* coupling capacitance between facing nodes of neighbouring lines: pi halves"
        foreach c [dict get $m ccap] {
            lassign $c a b dg
            lappend out "C[incr k] [SpiceNode $a] [SpiceNode $b] [Decimal $dg 0]f"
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
    # The first pin drives; a bus also lists its other lines' drivers (outputs held at rest).
    set k 0
    foreach p [dict get $m pins] {
        set dir [expr {$k == 0 || ([dict exists $m drivers] && $p in [dict get $m drivers]) ? "O" : "I"}]
        lappend out "*I [SpefNode $p $insts] $dir"
        incr k
    }
    lappend out *CAP
    set k 0
    dict for {n dg} [dict get $m cap] {
        lappend out "[incr k] [SpefNode $n $insts] [Decimal $dg 0]"
    }
    foreach c [expr {[dict exists $m ccap] ? [dict get $m ccap] : {}}] {
        lassign $c a b dg
        lappend out "[incr k] [SpefNode $a $insts] [SpefNode $b $insts] [Decimal $dg 0]"
    }
    lappend out *RES
    set k 0
    foreach r [dict get $m res] {
        lassign $r a b dg
        lappend out "[incr k] [SpefNode $a $insts] [SpefNode $b $insts] [Decimal $dg 0]"
    }
    if {[dict exists $m ind] && [llength [dict get $m ind]]} {
        # SPEF (IEEE 1481) has no mutual inductance: the K couplings of the SPICE copy are not
        # here, only each section's self inductance, in *L_UNIT (henry).
        lappend out *INDUC
        set k 0
        foreach r [dict get $m ind] {
            lassign $r a b dg
            lappend out "[incr k] [SpefNode $a $insts] [SpefNode $b $insts] [Decimal $dg 0]"
        }
    }
    lappend out *END
    return [join $out \n]\n
}

# --- inductance ---------------------------------------------------------------------------------
# mu0 / 2pi in H/m (mu0 = 4 pi 1e-7; the 2019 SI value differs in the tenth digit).
# Partial self inductance (H) of a straight bar of rectangular section, LEN x W x T (um), with
# LEN >> W + T: L = (mu0 l / 2pi) [ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l] (A. E. Ruehli, "Inductance
# calculations in a complex integrated circuit environment", IBM J. Res. Dev. 16(5), 1972, after
# F. W. Grover, "Inductance Calculations", 1946; 0.2235 (w+t) is the section's geometric mean
# distance from itself).
proc ::wovel::gen::SelfL {len w t} {
    set l [expr {$len * 1e-6}]
    set s [expr {($w + $t) * 1e-6}]
    return [expr {2e-7 * $l * (log(2.0 * $l / $s) + 0.5 + 0.2235 * $s / $l)}]
}

# Mutual partial inductance (H) of two parallel filaments of length LEN side by side at distance D
# (um): M = (mu0 l / 2pi) [asinh(l/d) - sqrt(1 + (d/l)^2) + d/l] (Grover 1946; Ruehli 1972): the
# Neumann double integral over two equal, aligned filaments done in closed form. Wires of width w
# at a centre distance d >= 2w are filaments at d within a fraction of a percent (their geometric
# mean distance).
proc ::wovel::gen::MutualL {len d} {
    set l [expr {$len * 1e-6}]
    set x [expr {double($len) / $d}]
    return [expr {2e-7 * $l * (log($x + sqrt(1.0 + $x * $x)) - sqrt(1.0 + 1.0 / ($x * $x)) + 1.0 / $x)}]
}

# Self inductance (H) of a minimum-width wire of LEN um on LAYER, from the tech LEF's WIDTH and
# THICKNESS (the sky130 tech LEFs give THICKNESS on every routing layer).
proc ::wovel::gen::WireL {layers layer len} {
    if {![dict exists $layers $layer thickness]} {
        return -code error -errorcode {WOVEL GEN} "tech LEF gives no THICKNESS for $layer: no inductance"
    }
    return [SelfL $len [dict get $layers $layer width] [dict get $layers $layer thickness]]
}

# Smallest pivot of the Cholesky factorisation of the symmetric matrix H, relative to H's largest
# diagonal entry; an error when H is not positive definite (SPICE would integrate it unstably).
proc ::wovel::gen::CholeskyMinPivot {H what} {
    set n [llength $H]
    set dmax 0.0
    for {set i 0} {$i < $n} {incr i} { set dmax [expr {max($dmax, [lindex $H $i $i])}] }
    set Lm {}
    set minp Inf
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j <= $i} {incr j} {
            set s [lindex $H $i $j]
            set rj [expr {$j < $i ? [lindex $Lm $j] : $row}]
            for {set k 0} {$k < $j} {incr k} { set s [expr {$s - [lindex $row $k] * [lindex $rj $k]}] }
            if {$i == $j} {
                if {!($s > 0)} {
                    return -code error -errorcode {WOVEL GEN} "$what is not positive definite (pivot $i: $s)"
                }
                set minp [expr {min($minp, $s / $dmax)}]
                lappend row [expr {sqrt($s)}]
            } else {
                lappend row [expr {$s / [lindex $Lm $j $j]}]
            }
        }
        lappend Lm $row
    }
    return $minp
}

# --- nets beyond the tree and the line ------------------------------------------------------------
namespace eval ::wovel::gen {
    # kind tree: a Build geometry (a tree); kind grid: a met1/met2 mesh (GridGeometry); kind bus:
    # parallel coupled RLC lines (BusModel). desc: the header lines that say what the net is for.
    variable more_nets {
        ladder {kind tree desc {
            "A uniform met2 RC ladder of 600 sections of 5 um: one driver at one end, one sink at the other."}
            geometry {{wire drv:Y sink:A met2 3000 {cell 5}}}}
        mesh {kind grid nx 25 ny 6 pitch 20 h met1 v met2 sinks {{2 1} {8 2} {24 5}} desc {
            "A 25 x 6 mesh of met1 (horizontal) and met2 (vertical) straps at 20 um, one via cut at each"
            "crossing, driven at a corner: a net with loops and three sinks at clearly different delays."}}
        mesh_long {kind grid nx 100 ny 4 pitch 20 h met1 v met2 sinks {{99 3}} desc {
            "A long mesh, 100 x 4 crossings of met1 and met2 straps at 20 um: driver at one corner, one"
            "sink at the far corner."}}
        coupled2 {kind bus lines 2 layer met5 length 1500 sections 100}
        coupled3 {kind bus lines 3 layer met5 length 1500 sections 100}
        rlc_tree {kind tree desc {
            "An RLC tree: a met5 trunk of R-L sections from the driver splits (one via4 cut) into two met4"
            "branches of different length, RC only: at 0.35/t_r = 7 GHz (a 50 ps edge) R per um is about 3x"
            "wL per um on met4 (0.3 um wide) but about 1/3 of it on met5, so inductance matters on the trunk"
            "only, and the net mixes an RLC part with RC parts as a selective inductance extraction does."}
            geometry {
                {wire drv:Y a met5 1000 {cell 10 rl 1}}
                {via a a4 met5 met4}
                {wire a4 sink:A met4 300}
                {wire a4 b met4 600}
                {wire b sink:A met4 30}
                {wire b sink:A met4 900}
            }}
    }
}

# Geometry (for Build with loops) of an NX x NY mesh: horizontal straps on layer H and vertical
# ones on V, PITCH um apart, joined by one cut at every crossing (i, j). The driver sits on the H
# node of crossing (0, 0); each crossing in SINKS carries a sink on its H node. Edges are listed
# so that each starts at a node reached before, row by row.
proc ::wovel::gen::GridGeometry {spec} {
    dict with spec {}
    set hn [dict create]
    set k 0
    foreach s $sinks { dict set hn $s sink[incr k]:A }
    dict set hn {0 0} drv:Y
    set H [list ::apply {{hn i j} {
        expr {[dict exists $hn [list $i $j]] ? [dict get $hn [list $i $j]] : "h$i.$j"}
    }} $hn]
    set g {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            if {$i == 0 && $j > 0} {
                lappend g [list wire v0.[expr {$j - 1}] v0.$j $v $pitch] [list via v0.$j [{*}$H 0 $j] $v $h]
                continue
            }
            if {$i > 0} {
                lappend g [list wire [{*}$H [expr {$i - 1}] $j] [{*}$H $i $j] $h $pitch]
            }
            lappend g [list via [{*}$H $i $j] v$i.$j $h $v]
            if {$j > 0} {
                lappend g [list wire v$i.[expr {$j - 1}] v$i.$j $v $pitch]
            }
        }
    }
    return $g
}

# The bus is ONE net, one *D_NET in SPEF whose *CONN lists every line end, although an extractor
# writes one *D_NET per line with coupling capacitors between them: Wovel reads one *D_NET at a
# time and must see the bus as one multiport. Measured with sta 3.1.0 on coupled3 (hd inv_2 at
# every pin): both forms read with no warning. One net: the three drivers share one Verilog wire
# (no warning either), and even with each L replaced by a resistor sta reaches from each driver
# only its own line's sink (the other sinks "partially unannotated"). One net per line: with L as
# resistors fully annotated. With *INDUC both forms are partially annotated, sta dropping every
# inductor, so sta is no reference on RLC nets in either form; the one-net form is kept.
#
# LINES parallel coupled RLC lines of LENGTH um on LAYER at its routing pitch, SECTIONS R-L
# sections each, as one net: R then L in series per section, ground C and coupling C (to the
# facing node of each neighbouring line) in pi halves at the section nodes, and a K between the
# inductors of facing sections of every two lines. Returns the model dict and its header facts.
# Inductance: each section carries 1/SECTIONS of the whole line's partial self and mutual
# inductance. A section's own partial inductance (its length in the formulas) would leave out its
# mutual inductance with the other sections of its own line, which only a dense K over all section
# pairs (PEEC) brings back; spreading the line's values keeps the line's total inductance and the
# line-to-line coupling k right with one K per facing pair.
proc ::wovel::gen::BusModel {name spec layers tables rcxpath} {
    dict with spec {}
    # Ground C is the tech LEF's isolated-wire value: a neighbour takes over part of the edge
    # fringe, so each line's total C errs high, the side the max corner is for.
    lassign [PerUm $layers $layer] rpu cpu
    if {![dict exists $layers $layer thickness]} {
        return -code error -errorcode {WOVEL GEN} "tech LEF gives no THICKNESS for $layer: no inductance"
    }
    set w [dict get $layers $layer width]
    set t [dict get $layers $layer thickness]
    set pitch [dict get $layers $layer pitch]
    # Lines on neighbouring routing tracks: edge spacing PITCH - WIDTH.
    set spacing [expr {$pitch - $w}]
    # OpenRCX numbers the routing layers of the tech LEF from 1 ("Metal 6" is met5).
    set rcxindex [expr {[lsearch -exact [dict keys $layers] $layer] + 1}]
    set ccpu [expr {[::wovel::rcx::coupling_per_um $tables $rcxindex $w $spacing $rcxpath] * 1000.0}]
    set cl [expr {double($length) / $sections}]
    set Lline [SelfL $length $w $t]
    set H {}
    set Mline [dict create]
    for {set a 0} {$a < $lines} {incr a} {
        set row {}
        for {set b 0} {$b < $lines} {incr b} {
            if {$a == $b} {
                lappend row $Lline
            } else {
                set d [expr {abs($a - $b) * $pitch}]
                dict set Mline [expr {abs($a - $b)}] [MutualL $length $d]
                lappend row [dict get $Mline [expr {abs($a - $b)}]]
            }
        }
        lappend H $row
    }
    set minpiv [CholeskyMinPivot $H "inductance matrix of the $lines lines"]
    set Ldg [Digits [expr {$Lline / $sections}]]
    set kdg [dict create]
    dict for {sep m} $Mline { dict set kdg $sep [Digits [expr {$m / $Lline}]] }

    set order {}
    set res {}
    set ind {}
    set mut {}
    set ccap {}
    set cap [dict create]
    set pins {}
    set next 0
    set nodes [dict create]
    for {set a 1} {$a <= $lines} {incr a} {
        set near [expr {$a == 1 ? "drv:Y" : "drv$a:Y"}]
        lappend pins $near
        lappend order $near
        dict set cap $near 0.0
        set prev $near
        dict set nodes $a 0 $near
        for {set s 1} {$s <= $sections} {incr s} {
            set mid [incr next]
            set node [expr {$s == $sections ? "s$a:A" : [incr next]}]
            lappend order $mid $node
            dict set cap $node 0.0
            set comment [expr {$s == 1 ? "line $a: $layer $length um, $sections R-L sections of [format %g $cl] um" : ""}]
            lappend res [list $prev $mid [Digits [expr {$rpu * $cl}]] $comment]
            lappend ind [list $mid $node $Ldg $comment]
            dict set cap $prev [expr {[dict get $cap $prev] + $cpu * $cl / 2.0}]
            dict set cap $node [expr {[dict get $cap $node] + $cpu * $cl / 2.0}]
            dict set nodes $a $s $node
            set prev $node
        }
    }
    for {set a 1} {$a <= $lines} {incr a} { lappend pins s$a:A }
    for {set a 1} {$a < $lines} {incr a} {
        for {set s 0} {$s <= $sections} {incr s} {
            set c [expr {$ccpu * $cl * ($s == 0 || $s == $sections ? 0.5 : 1.0)}]
            lappend ccap [list [dict get $nodes $a $s] [dict get $nodes [expr {$a + 1}] $s] [Digits $c]]
        }
    }
    for {set s 1} {$s <= $sections} {incr s} {
        for {set a 1} {$a < $lines} {incr a} {
            for {set b [expr {$a + 1}]} {$b <= $lines} {incr b} {
                lappend mut [list [expr {($a - 1) * $sections + $s}] [expr {($b - 1) * $sections + $s}] [dict get $kdg [expr {$b - $a}]]]
            }
        }
    }
    set capd [dict create]
    dict for {n c} $cap { if {$c > 0} { dict set capd $n [Digits $c] } }
    set drivers [lrange $pins 1 [expr {$lines - 1}]]

    # Elmore of line 1 with the coupling to its quiet neighbours taken as grounded (their drivers
    # hold them): an estimate for the header, the lines being separate for DC.
    set c1 [dict create]
    foreach n $order { dict set c1 $n [expr {[dict exists $capd $n] ? [Value [dict get $capd $n]] : 0.0}] }
    foreach c $ccap {
        lassign $c a b dg
        foreach n [list $a $b] { dict set c1 $n [expr {[dict get $c1 $n] + [Value $dg]}] }
    }
    set e1 {}
    foreach r [lrange $res 0 [expr {$sections - 1}]] { lappend e1 [list [lindex $r 0] [lindex $r 1] [Value [lindex $r 2]]] }
    foreach l [lrange $ind 0 [expr {$sections - 1}]] { lappend e1 [list [lindex $l 0] [lindex $l 1] 0.0] }
    set o1 [lrange $order 0 [expr {2 * $sections}]]
    set c1l [dict create]
    foreach n $o1 { dict set c1l $n [dict get $c1 $n] }
    set td [Elmore $o1 $e1 $c1l]

    set m [dict create name $name order $order res $res cap $capd pins $pins delays [list s1:A [dict get $td s1:A]] \
        ind $ind mut $mut ccap $ccap drivers $drivers]
    set facts [dict create rpu $rpu cpu $cpu ccpu $ccpu w $w t $t pitch $pitch spacing $spacing \
        rcxindex $rcxindex Lline $Lline Mline $Mline kdg $kdg Ldg $Ldg minpiv $minpiv cl $cl]
    return [list $m $facts]
}

# Header line of one layer's per-um values (the same form for every net).
proc ::wovel::gen::LayerLine {layers l} {
    dict with layers $l {}
    lassign [PerUm $layers $l] r c
    return [format "%s: RPERSQ %s ohm/sq, CPERSQDIST %s pF/um2, EDGECAPACITANCE %s pF/um, WIDTH %s um -> %s ohm/um, %s fF/um" \
        $l $rpersq $cpersqdist $edgecap $width [Decimal [Digits $r] 0] [Decimal [Digits $c] 0]]
}

proc ::wovel::gen::Ps {t} {
    return [format %.4g [expr {$t * 1e12}]]
}

# Header of a net made by Build (kind tree or grid).
proc ::wovel::gen::BuildHeader {name m geometry desc layers cuts corner rel} {
    set rl [llength [dict get $m ind]]
    set used {}
    foreach e $geometry {
        if {[lindex $e 0] eq "wire" && [lindex $e 3] ni $used} { lappend used [lindex $e 3] }
    }
    set h [list \
        "$name: [expr {$rl ? "RLC" : "RC"}] test net written by wovel gen_nets (tcl/wovel/gen_nets.tcl)." \
        "Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand)." \
        {*}$desc \
        "corner $corner, tech LEF (relative to PDK_ROOT) $rel" \
        "Minimum-width wires, R = RPERSQ/W, C = CPERSQDIST*W + 2*EDGECAPACITANCE per um in pi cells," \
        "values rounded to 10 significant digits."]
    foreach l [lsort $used] { lappend h [LayerLine $layers $l] }
    set seen {}
    foreach e $geometry {
        if {[lindex $e 0] ne "via"} continue
        set pair [lsort [lrange $e 3 4]]
        if {$pair in $seen} continue
        lappend seen $pair
        dict for {c d} $cuts {
            if {[lsort [list [dict get $d below] [dict get $d above]]] eq $pair} {
                lappend h "layer change through one $c cut: tech LEF RESISTANCE [dict get $d resistance] ohm"
            }
        }
    }
    foreach e $geometry {
        lassign $e kind from to layer len opts
        if {$kind eq "wire" && [dict exists $opts rl] && [dict get $opts rl]} {
            set L [WireL $layers $layer $len]
            set n [Cells $len $opts]
            lappend h [format "%s %s um: THICKNESS %s um (tech LEF); partial self inductance of the whole wire %s nH" \
                $layer $len [dict get $layers $layer thickness] [format %.6g [expr {$L * 1e9}]]] \
                [format "(Ruehli 1972 bar formula), spread evenly over its %d R-L sections: %s pH each" \
                $n [format %.6g [expr {$L / $n * 1e12}]]]
        }
    }
    lappend h "pin access vias left out"
    lassign [Totals $m] rt ct
    set dl {}
    foreach {p t} [dict get $m delays] { lappend dl "[SpiceNode $p] [Ps $t]" }
    lappend h "[llength [dict get $m order]] nodes, total R [Decimal [Digits $rt] 0] ohm, total C [Decimal [Digits $ct] 0] fF," \
        "Elmore delay (ps, ideal step at drv_Y[expr {$rl ? {; L does not enter it} : {}}]): [join $dl {, }]"
    return $h
}

proc ::wovel::gen::BusHeader {name m f layer length sections lines corner rel rcxrel layers} {
    dict with f {}
    set kl {}
    dict for {sep dg} $kdg {
        lappend kl [format "lines %d apart (%s um): M %s nH, k %s" $sep [format %g [expr {$sep * $pitch}]] \
            [format %.6g [expr {[dict get $Mline $sep] * 1e9}]] [Decimal $dg 0]]
    }
    lassign [Totals $m] rt ct
    set cg 0.0
    dict for {n dg} [dict get $m cap] { set cg [expr {$cg + [Value $dg]}] }
    set near {}
    set far {}
    foreach p [dict get $m pins] { if {[string match drv* $p]} { lappend near [SpiceNode $p] } else { lappend far [SpiceNode $p] } }
    set h [list \
        "$name: coupled RLC test net, $lines parallel $layer lines, written by wovel gen_nets (tcl/wovel/gen_nets.tcl)." \
        "Regenerate: tclsh tests/cases/generate.tcl tests/cases (do not edit by hand)." \
        "$lines lines of $length um on neighbouring $layer tracks (PITCH $pitch um, spacing PITCH - WIDTH = [format %g $spacing] um)," \
        "$sections sections each: R then L in series, C to ground and to the facing node of each neighbour in pi halves." \
        "The whole bus is one subckt (one SPEF *D_NET): Wovel reduces it as one multiport." \
        "Pins: near ends first ([join $near]; drv_Y drives line 1, each other driver holds its line" \
        "at rest), then the far ends ([join $far])." \
        "corner $corner, tech LEF (relative to PDK_ROOT) $rel, RCX rules $rcxrel" \
        [LayerLine $layers $layer] \
        "coupling to one neighbour: RCX table 'Metal $rcxindex OVER 0' coupling column at [format %g $spacing] um, linear in spacing: [Decimal [Digits $ccpu] 0] fF/um" \
        [format "inductance (THICKNESS %s um from the tech LEF): partial self of one line %s nH (Ruehli 1972 bar formula)," $t [format %.6g [expr {$Lline * 1e9}]]] \
        "spread evenly over the sections: [Decimal $Ldg -12] pH each; mutual of parallel filaments (Grover 1946):" \
        {*}$kl \
        [format "the %dx%d inductance matrix is positive definite (smallest Cholesky pivot %.4g of L)." $lines $lines $minpiv] \
        "SPEF has no mutual inductance: the SPEF copy carries the section inductors (*INDUC) without the K couplings." \
        "pin access vias left out" \
        "[llength [dict get $m order]] nodes, R per line [Decimal [Digits [expr {$rt / $lines}]] 0] ohm, ground C [Decimal [Digits $cg] 0] fF, coupling C [Decimal [Digits [expr {$ct - $cg}]] 0] fF," \
        "Elmore delay of line 1 with the coupling grounded (ps, ideal step at drv_Y; L does not enter it): s1_A [Ps [dict get $m delays s1:A]]"]
    return $h
}

# Builds every net from the tech LEF (and, for the buses, the RCX rules) of CORNER's RC pair.
# Returns dict NAME -> model, each with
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
    variable more_nets
    set rcxrel [dict get $::wovel::config::rc_pair $corner rcx]
    set tables {}
    dict for {name spec} $more_nets {
        switch -- [dict get $spec kind] {
            tree - grid {
                if {[dict get $spec kind] eq "tree"} {
                    set geometry [dict get $spec geometry]
                } else {
                    set geometry [GridGeometry $spec]
                }
                set m [Model $name $geometry $layers $cuts [expr {[dict get $spec kind] eq "grid"}]]
                set h [BuildHeader $name $m $geometry [dict get $spec desc] $layers $cuts $corner $rel]
            }
            bus {
                if {![llength $tables]} {
                    set rcx [::wovel::config::pdk_path $rcxrel]
                    set tables [::wovel::rcx::read_tables $rcx]
                }
                lassign [BusModel $name $spec $layers $tables $rcx] m f
                set h [BusHeader $name $m $f [dict get $spec layer] [dict get $spec length] \
                    [dict get $spec sections] [dict get $spec lines] $corner $rel $rcxrel $layers]
            }
        }
        dict set m header $h
        dict set m totals [Totals $m]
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
    if {[catch {::wovel::options {-corner ""} $opts} msg]} {
        puts stderr "$msg\n$usage"
        return 2
    }
    if {[catch {write_cases $outdir {*}$opts} files]} {
        puts stderr "generate: $files"
        return 1
    }
    foreach f $files { puts $f }
    return 0
}
