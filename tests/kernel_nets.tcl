# Nets as element lists and the way back from a reduced (G, C) to one, shared by
# tests/kernel.test and tests/faults.test (which checks a patched copy's reduction with the
# product's own moments).

# Reduced dense (G, C) back to an element list by stamp inversion: between
# i < j an element of value -M_ij, to ground the row sum (README, "Order, kept nets, the model").
proc reducedNetwork {red} {
    set G [dict get $red G]
    set C [dict get $red C]
    set r [dict get $red size]
    set rl {}
    set cl {}
    for {set i 0} {$i < $r} {incr i} {
        set gsum 0.0
        set csum 0.0
        for {set j 0} {$j < $r} {incr j} {
            set g [lindex $G $i $j]
            set c [lindex $C $i $j]
            set gsum [expr {$gsum + $g}]
            set csum [expr {$csum + $c}]
            if {$j > $i} {
                if {$g != 0.0} {lappend rl [list $i $j [expr {-1.0 / $g}]]}
                if {$c != 0.0} {lappend cl [list $i $j [expr {-$c}]]}
            }
        }
        if {$gsum != 0.0} {lappend rl [list $i -1 [expr {1.0 / $gsum}]]}
        if {$csum != 0.0} {lappend cl [list $i -1 $csum]}
    }
    set ports {}
    for {set k 0} {$k < [dict get $red ports]} {incr k} {lappend ports $k}
    return [list $r $rl $cl $ports]
}

# Asymmetric tree with hand-computed moments: root(0) -100- n1(1, 10 fF);
# n1 -400- a(2, 20 fF); n1 -100- b(3, 5 fF).  Ports {root a b}.
set treeR {{0 1 100} {1 2 400} {1 3 100}}
set treeC {{1 -1 10e-15} {2 -1 20e-15} {3 -1 5e-15}}
set treePorts {0 2 3}

# N-cell L-ladder: node 0 is the input, series R/N to node k, shunt C/N at k;
# optional end load CL and optional resistor to ground at the far end.
proc ladder {N R C {CL 0.0} {Rgnd {}}} {
    set rl {}
    set cl {}
    for {set k 1} {$k <= $N} {incr k} {
        lappend rl [list [expr {$k - 1}] $k [expr {double($R) / $N}]]
        lappend cl [list $k -1 [expr {double($C) / $N}]]
    }
    if {$CL != 0.0} {lappend cl [list $N -1 $CL]}
    if {$Rgnd ne ""} {lappend rl [list $N -1 $Rgnd]}
    return [list [expr {$N + 1}] $rl $cl [list 0 $N]]
}
