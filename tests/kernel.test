# kernel.test -- invariant tests of the wovelkern C++ extension (ext/).
#
# Guards the numerical core every flow relies on: MNA assembly (symmetry and
# semidefiniteness), moments against closed-form tree and ladder values
# (worked by hand), PRIMA reduction (G-orthonormal interior, 2q matched
# moments at every port for two driver models, structural passivity, zero row
# sums at the pins of a floating net, the PACT block form, a 20000-cell line
# kept exact), that reduce takes no fault switch (the planted faults are
# patches on a scratch copy, tests/faults.test), the Re(Y)/even-pencil
# passivity check against the closed-form oracle, and the error contract
# (Tcl errors with -errorcode {WOVELKERN <ID>}, never an abort of tclsh).
# A failure means a kernel gives wrong numbers or its error
# path changed; it shows as a tcltest FAILED line naming the invariant, with
# the offending values in the result.
#
# Run: make -C ext && TCLLIBPATH="$PWD/tcl $PWD/ext" tclsh tests/kernel.test

package require tcltest
namespace import ::tcltest::*
package require wovelkern

# ---------------------------------------------------------------------------
# Helpers

source [file join [file dirname [file normalize [info script]]] kernel_nets.tcl]

# Relative closeness; "ok" or a description of the miss.
proc close {got want tol} {
    if {abs($got - $want) <= $tol * abs($want)} {return ok}
    return "got $got want $want (rel [expr {abs($got - $want) / abs($want)}])"
}

# Compare per-port moment lists order by order.  The scale of order j is the
# largest |m_j| over the ports (a Dirichlet driver port has m_j = 0 for j >= 1).
proc momentsMatch {orig red nmom tol} {
    set bad {}
    for {set j 0} {$j < $nmom} {incr j} {
        set scale 0.0
        foreach port $orig {set scale [expr {max($scale, abs([lindex $port $j]))}]}
        foreach po $orig pr $red k [lsearch -all $orig *] {
            set a [lindex $po $j]
            set b [lindex $pr $j]
            if {abs($a - $b) > $tol * $scale} {
                lappend bad "port $k m$j: orig $a reduced $b"
            }
        }
    }
    if {$bad eq ""} {return ok}
    return $bad
}

proc minEig {matrix} {
    # Smallest eigenvalue of a symmetric dense matrix through mna_check: the
    # matrix is realised as a network whose C equals it.
    set r [llength $matrix]
    set cl {}
    for {set i 0} {$i < $r} {incr i} {
        set sum 0.0
        for {set j 0} {$j < $r} {incr j} {
            set v [lindex $matrix $i $j]
            set sum [expr {$sum + $v}]
            if {$j > $i && $v != 0.0} {lappend cl [list $i $j [expr {-$v}]]}
        }
        if {$sum != 0.0} {lappend cl [list $i -1 $sum]}
    }
    set rl {}
    for {set i 0} {$i < $r} {incr i} {lappend rl [list $i -1 1.0]}
    dict get [::wovelkern::mna_check $r $rl $cl {}] c_min_eig
}

proc maxAbsEntry {matrix} {
    set m 0.0
    foreach row $matrix {foreach v $row {set m [expr {max($m, abs($v))}]}}
    return $m
}

# Three-sink net with a loop and an in-net coupling capacitor: trunk 0..30,
# branches of 20 cells from node 30 with different R/C, a loop resistor
# between branch 1 and branch 2, a coupling cap between branches 2 and 3.
proc loopNet {} {
    set rl {}
    set cl {}
    for {set k 1} {$k <= 30} {incr k} {
        lappend rl [list [expr {$k - 1}] $k 7.0]
        lappend cl [list $k -1 2e-15]
    }
    set next 31
    set heads {}
    foreach rseg {5.0 12.0 20.0} cseg {1e-15 3e-15 0.5e-15} {
        set prev 30
        set nodes {}
        for {set k 1} {$k <= 20} {incr k} {
            lappend rl [list $prev $next $rseg]
            lappend cl [list $next -1 $cseg]
            lappend nodes $next
            set prev $next
            incr next
        }
        lappend heads $nodes
    }
    lappend rl [list [lindex $heads 0 9] [lindex $heads 1 9] 40.0]
    lappend cl [list [lindex $heads 1 4] [lindex $heads 2 4] 4e-15]
    set ports [list 0 [lindex $heads 0 end] [lindex $heads 1 end] [lindex $heads 2 end]]
    return [list $next $rl $cl $ports]
}

# Reduce, rebuild the element list, compare moments m0..m(2q-1) at all ports.
proc reducedMomentsMatch {net q rdrive {tol 1e-8}} {
    lassign $net n rl cl ports
    set red [::wovelkern::reduce $n $rl $cl $ports $q]
    set orig [::wovelkern::moments $n $rl $cl $ports [lindex $ports 0] $rdrive [expr {2 * $q}]]
    lassign [reducedNetwork $red] rn rrl rcl rports
    set got [::wovelkern::moments $rn $rrl $rcl $rports 0 $rdrive [expr {2 * $q}]]
    momentsMatch $orig $got [expr {2 * $q}] $tol
}

# ---------------------------------------------------------------------------
# MNA

test mna-1.1 {tree MNA: G, C symmetric, G+G^T and C semidefinite} -body {
    set d [::wovelkern::mna_check 4 $treeR $treeC $treePorts]
    set gmax [dict get $d g_sym_max_eig]
    list [expr {[dict get $d g_asym] == 0.0}] [expr {[dict get $d c_asym] == 0.0}] \
        [expr {[dict get $d g_sym_min_eig] >= -1e-12 * $gmax}] \
        [expr {[dict get $d c_min_eig] >= 0.0}]
} -result {1 1 1 1}

test mna-1.2 {flat and nested element lists assemble the same network} -body {
    set flat [concat {*}$treeR]
    expr {[::wovelkern::moments 4 $flat $treeC $treePorts 0 0 3] eq
          [::wovelkern::moments 4 $treeR $treeC $treePorts 0 0 3]}
} -result 1

# ---------------------------------------------------------------------------
# Moments against closed forms

test moments-1.1 {tree Elmore and m2 with an ideal driver} -body {
    lassign [::wovelkern::moments 4 $treeR $treeC $treePorts 0 0 2] root a b
    list [lrange $root 0 2] \
        [close [expr {-[lindex $a 1]}] 11.5e-12 1e-9] [close [expr {-[lindex $b 1]}] 4.0e-12 1e-9] \
        [close [lindex $a 2] 120.5e-24 1e-9] [close [lindex $b 2] 30.5e-24 1e-9]
} -result {{1.0 0.0 0.0} ok ok ok ok}

test moments-1.2 {L-ladder far-end Elmore and m2, ideal driver, no load} -body {
    set N 50; set R 1000.0; set C 100e-15
    lassign [ladder $N $R $C] n rl cl ports
    set far [lindex [::wovelkern::moments $n $rl $cl $ports 0 0 2] 1]
    set RC [expr {$R * $C}]
    list [close [lindex $far 0] 1.0 1e-12] \
        [close [expr {-[lindex $far 1]}] [expr {$RC * ($N + 1) / (2.0 * $N)}] 1e-9] \
        [close [lindex $far 2] [expr {$RC**2 * ($N + 1) * (5.0*$N*$N + 5*$N + 2) / (24.0 * $N**3)}] 1e-9]
} -result {ok ok ok}

test moments-1.3 {L-ladder Elmore behind a driver resistance with an end load} -body {
    set N 40; set R 800.0; set C 60e-15; set CL 7e-15; set Rd 250.0
    lassign [ladder $N $R $C $CL] n rl cl ports
    set far [lindex [::wovelkern::moments $n $rl $cl $ports 0 $Rd 1] 1]
    set want [expr {$Rd * ($C + $CL) + $R * $C * ($N + 1) / (2.0 * $N) + $R * $CL}]
    list [close [lindex $far 0] 1.0 1e-12] [close [expr {-[lindex $far 1]}] $want 1e-9]
} -result {ok ok}

test moments-1.4 {driver resistance and Dirichlet agree as rdrive -> 0} -body {
    lassign [ladder 30 500.0 40e-15] n rl cl ports
    set hard [lindex [::wovelkern::moments $n $rl $cl $ports 0 0 3] 1]
    set soft [lindex [::wovelkern::moments $n $rl $cl $ports 0 1e-9 3] 1]
    momentsMatch [list $hard] [list $soft] 4 1e-9
} -result ok

# ---------------------------------------------------------------------------
# PRIMA reduction

set ladder200 [ladder 200 1000.0 200e-15]
set loop4 [loopNet]

foreach {label net} [list ladder $ladder200 loop $loop4] {
    foreach q {1 2 3} {
        foreach rdrive {0 50} {
            test reduce-1.$label.q$q.rd$rdrive \
                "$label: reduced moments m0..m(2q-1) match at every port (q=$q, rdrive=$rdrive)" \
                -body {reducedMomentsMatch $net $q $rdrive} -result ok
        }
    }
}

foreach {label net} [list ladder $ladder200 loop $loop4] {
    test reduce-2.$label {G-orthonormal interior, structural passivity, zero row sums at the pins} -body {
        lassign $net n rl cl ports
        set red [::wovelkern::reduce $n $rl $cl $ports 3]
        set G [dict get $red G]
        set C [dict get $red C]
        list orth [expr {[dict get $red orth_error] < 1e-10}] \
            gpsd [expr {[minEig $G] >= -1e-12 * [maxAbsEntry $G]}] \
            cpsd [expr {[minEig $C] >= -1e-12 * [maxAbsEntry $C]}] \
            laplacian [dict get $red laplacian] \
            rowsum [expr {[dict get $red max_row_sum] < 1e-12}] \
            size [expr {[dict get $red size] <= (3 + 1) * [llength $ports]}]
    } -result {orth 1 gpsd 1 cpsd 1 laplacian 1 rowsum 1 size 1}
}

# PACT form (reduce.cpp): pin block = the DC admittance, interior states G-orthonormal and
# scaled to one conductance each, coupled to the pins by capacitors only, interior C diagonal.
foreach {label net} [list ladder $ladder200 loop $loop4] {
    test reduce-2.pact.$label {block-diagonal G, diagonal interior C, G-orthonormal interior} -body {
        lassign $net n rl cl ports
        set red [::wovelkern::reduce $n $rl $cl $ports 3]
        set G [dict get $red G]
        set C [dict get $red C]
        set m [llength $ports]
        set r [dict get $red size]
        set crossG 0.0; set offC 0.0; set diagG {}
        for {set i 0} {$i < $r} {incr i} {
            for {set j 0} {$j < $r} {incr j} {
                if {$i == $j} { if {$i >= $m} { lappend diagG [lindex $G $i $i] }; continue }
                if {$i >= $m || $j >= $m} { set crossG [expr {max($crossG, abs([lindex $G $i $j]))}] }
                if {$i >= $m && $j >= $m} { set offC [expr {max($offC, abs([lindex $C $i $j]))}] }
            }
        }
        set spread [expr {([tcl::mathfunc::max {*}$diagG] - [tcl::mathfunc::min {*}$diagG]) / [tcl::mathfunc::max {*}$diagG]}]
        list [expr {$r > $m}] $crossG $offC [expr {$spread < 1e-12}] [expr {[dict get $red orth_error] < 1e-10}]
    } -result {1 0.0 0.0 1 1}
}

test reduce-2.long {a 20000-cell ladder: reduced far-end Elmore and m2 equal the closed forms to 1e-9} -body {
    # The reduced model's own moments (through its element list), not the input's: the basis
    # and its projection must keep a long, ill-conditioned line exact (cond(G) ~ N^2).
    set N 20000; set R 5000.0; set C 2e-12
    set net [ladder $N $R $C]
    lassign $net n rl cl ports
    set red [::wovelkern::reduce $n $rl $cl $ports 2]
    lassign [reducedNetwork $red] rn rrl rcl rports
    set far [lindex [::wovelkern::moments $rn $rrl $rcl $rports 0 0 2] 1]
    set RC [expr {$R * $C}]
    list [close [expr {-[lindex $far 1]}] [expr {$RC * ($N + 1) / (2.0 * $N)}] 1e-9] \
        [close [lindex $far 2] [expr {$RC**2 * ($N + 1) * (5.0*$N*$N + 5*$N + 2) / (24.0 * $N**3)}] 1e-9]
} -result {ok ok}

test reduce-2.ports {reduced pins keep the given port order (per-pin Elmore of the named sinks)} -body {
    # q large enough to span the whole 4-node tree: the reduced model is exact,
    # so its Elmore values per pin are those of the named sinks.
    set red [::wovelkern::reduce 4 $treeR $treeC $treePorts 2]
    lassign [reducedNetwork $red] rn rl cl ports
    lassign [::wovelkern::moments $rn $rl $cl $ports 0 0 1] root a b
    list [close [expr {-[lindex $a 1]}] 11.5e-12 1e-9] [close [expr {-[lindex $b 1]}] 4.0e-12 1e-9]
} -result {ok ok}

test reduce-3.1 {net with a resistor to ground: no Laplacian basis, moments still match} -body {
    set net [ladder 120 600.0 90e-15 5e-15 2000.0]
    lassign $net n rl cl ports
    set red [::wovelkern::reduce $n $rl $cl $ports 2]
    list [dict get $red laplacian] [reducedMomentsMatch $net 2 0] [reducedMomentsMatch $net 2 50]
} -result {0 ok ok}

test reduce-3.2 {deflation: q beyond the net size stops with a full, exact basis} -body {
    set red [::wovelkern::reduce 4 $treeR $treeC $treePorts 5]
    list [dict get $red size] [expr {[dict get $red deflated] > 0}] \
        [expr {[dict get $red blocks] < 5}] [dict get $red q]
} -result {4 1 1 5}

test nofault-1.1 {reduce has no fault switch: -max_blocks, -swap_ports and -no_augment are unknown options} -body {
    # Guards the rule that a planted fault is a patch on a copy (tests/patches/), never an
    # option of the shipped kernel. Fails if reduce accepts any of the three, or if the usage
    # text its error quotes still names one.
    set out {}
    foreach o {{-max_blocks 1} {-swap_ports {1 2}} {-no_augment 1}} {
        set rc [catch {::wovelkern::reduce 4 $treeR $treeC $treePorts 2 {*}$o} msg opts]
        set usage ""
        regexp {should be "([^"]*)"} $msg -> usage
        lappend out $rc [dict get $opts -errorcode] [expr {$usage ne ""}] [regexp {max_blocks|swap_ports|no_augment} $usage]
    }
    set out
} -result [lrepeat 3 1 {WOVELKERN BADARG} 1 0]

# ---------------------------------------------------------------------------
# Passivity

test passivity-1.1 {reduced ladder: Re(Y) never negative, no crossing} -body {
    lassign $ladder200 n rl cl ports
    set red [::wovelkern::reduce $n $rl $cl $ports 3]
    lassign [reducedNetwork $red] rn rrl rcl rports
    set p [::wovelkern::passivity $rn $rrl $rcl $rports]
    list [expr {[dict get $p re_y_ratio] >= -1e-9}] [dict get $p crossings] \
        [expr {[dict get $p band_ratio] >= -1e-9}]
} -result {1 0 1}

test passivity-1.2 {reduced loop net: Re(Y) never negative, no crossing} -body {
    lassign $loop4 n rl cl ports
    set red [::wovelkern::reduce $n $rl $cl $ports 3]
    lassign [reducedNetwork $red] rn rrl rcl rports
    set p [::wovelkern::passivity $rn $rrl $rcl $rports]
    list [expr {[dict get $p re_y_ratio] >= -1e-9}] [dict get $p crossings]
} -result {1 0}

test passivity-1.3 {one negative conductance makes a net non-passive} -body {
    set rl {{0 1 100} {1 2 100} {2 -1 -50}}
    set cl {{1 -1 10e-15} {2 -1 5e-15}}
    set p [::wovelkern::passivity 3 $rl $cl {0 2}]
    expr {[dict get $p crossings] >= 1 || [dict get $p re_y_ratio] < -1e-9}
} -result 1

test passivity-1.4 {negative resistor behind a cap: Re(Y) crosses zero once at |g1|/C} -body {
    # Y(jw) = g0 + g1 x/(1+x), x = (wC/g1)^2, g0 = 1 mS, g1 = -2 mS, C = 10 fF:
    # positive at DC, negative above w = |g1|/C = 2e11 rad/s.
    set p [::wovelkern::passivity 2 {{0 -1 1000} {0 1 -500}} {{1 -1 1e-14}} {0}]
    list [dict get $p crossings] [close [lindex [dict get $p crossing_omegas] 0] 2e11 1e-9] \
        [expr {[dict get $p re_y_ratio] < -1e-9}] [close [dict get $p band_ratio] [expr {-9.0 / 11}] 1e-9]
} -result {1 ok 1 ok}

# Closed-form oracle: A = [[0,1],[-2,-2]], B = [0;1],
# Cout = [-1,2]; G = -A, C = I, L = Cout^T.  Re H(jw) = D + (5w^2-2)/(w^4+4).
# Its maximum is at w^2 = (2 + sqrt(104))/5: D + 1.0247548784 (2.5247548784 for
# D = 1.5).  A figure of 2.524732 once quoted for it is 9e-6 below the closed
# form (checked with a 3e5-point numpy sweep: 2.524754878398), so the test
# uses the closed form.
set oracleG {{0 -1} {2 2}}
set oracleC {{1 0} {0 1}}
set oracleB {{0} {1}}
set oracleL {{-1} {2}}

test passivity-2.1 {oracle D = 0.3: min -0.2 at w = 0, one crossing at 0.3981115} -body {
    set p [::wovelkern::descriptor_passivity $oracleG $oracleC $oracleB $oracleL {{0.3}}]
    list [close [dict get $p re_y_lambda_min] -0.2 1e-6] [dict get $p re_y_omega] \
        [dict get $p crossings] [close [lindex [dict get $p crossing_omegas] 0] 0.3981115 1e-6] \
        [expr {[dict get $p band_ratio] < 0}]
} -result {ok 0.0 1 ok 1}

test passivity-2.2 {oracle D = 1.5: min 1.0 at w = 0, max 2.5247549, no crossing} -body {
    set p [::wovelkern::descriptor_passivity $oracleG $oracleC $oracleB $oracleL {{1.5}}]
    set x [expr {(2.0 + sqrt(104.0)) / 5.0}]
    set maxRe [expr {1.5 + (5.0 * $x - 2.0) / ($x * $x + 4.0)}]
    list [close [dict get $p re_y_lambda_min] 1.0 1e-6] \
        [close [dict get $p re_y_lambda_max] $maxRe 1e-6] [dict get $p crossings] \
        [close [dict get $p re_y_ratio] [expr {1.0 / $maxRe}] 1e-6] \
        [close [dict get $p re_y_omega_max] [expr {sqrt($x)}] 1e-6]
} -result {ok ok 0 ok ok}

# ---------------------------------------------------------------------------
# Error contract: Tcl errors with {WOVELKERN <ID>}, never an abort.

proc errorCode {script} {
    if {[catch {uplevel 1 $script} msg opts]} {return [dict get $opts -errorcode]}
    return "no error"
}

test error-1.1 {floating node (capacitor only) -> SINGULAR} -body {
    set cl [concat $treeC {{4 -1 1e-15}}]
    list [errorCode {::wovelkern::moments 5 $treeR $cl $treePorts 0 0 2}] \
        [errorCode {::wovelkern::reduce 5 $treeR $cl $treePorts 2}]
} -result {{WOVELKERN SINGULAR} {WOVELKERN SINGULAR}}

test error-1.2 {q = 0 -> ORDER} -body {
    errorCode {::wovelkern::reduce 4 $treeR $treeC $treePorts 0}
} -result {WOVELKERN ORDER}

test error-1.3 {malformed lists and numbers -> BADARG} -body {
    list [errorCode {::wovelkern::moments 4 "\{0 1" $treeC $treePorts 0 0 1}] \
        [errorCode {::wovelkern::moments 4 {{0 1}} $treeC $treePorts 0 0 1}] \
        [errorCode {::wovelkern::moments 4 {{0 1 abc}} $treeC $treePorts 0 0 1}] \
        [errorCode {::wovelkern::moments 4 {{0 9 100}} $treeC $treePorts 0 0 1}] \
        [errorCode {::wovelkern::moments 4 $treeR $treeC {0 0} 0 0 1}] \
        [errorCode {::wovelkern::reduce 4 $treeR $treeC $treePorts 2 -bogus 1}] \
        [errorCode {::wovelkern::moments 4 $treeR $treeC}]
} -result [lrepeat 7 {WOVELKERN BADARG}]

test error-1.4 {zero resistor, empty ports, size mismatch, too big} -body {
    list [errorCode {::wovelkern::moments 4 {{0 1 0}} $treeC $treePorts 0 0 1}] \
        [errorCode {::wovelkern::reduce 4 $treeR $treeC {} 1}] \
        [errorCode {::wovelkern::descriptor_passivity $oracleG $oracleC {{0 1}} $oracleL {{0.3}}}] \
        [errorCode {::wovelkern::descriptor_passivity {{1 2} {3}} $oracleC $oracleB $oracleL {{0.3}}}] \
        [errorCode {::wovelkern::mna_check 3001 {{0 -1 1}} {} {}}]
} -result {{WOVELKERN ZERO_R} {WOVELKERN NOPORTS} {WOVELKERN SIZE} {WOVELKERN SIZE} {WOVELKERN TOOBIG}}

test error-1.5 {an Eigen size assertion and a stray C++ exception become Tcl errors} -body {
    list [errorCode {::wovelkern::selftest eigen_size}] [errorCode {::wovelkern::selftest std_exception}]
} -result {{WOVELKERN EIGEN} {WOVELKERN INTERNAL}}

test error-1.6 {the interpreter survives every error above} -body {
    expr {[lindex [::wovelkern::moments 4 $treeR $treeC $treePorts 0 0 1] 1 0] == 1.0}
} -result 1

# tests/all.tcl reads the tcltest summary line; a standalone run also exits
# non-zero on failure (cleanupTests resets the counters, so read them first).
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {exit 1}
