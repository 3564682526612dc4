# Guards the automatic order and the "kept" policy of `wovel reduce`, and the step figures they
# rest on: the reduced model's 50 % delay and 20-80 % slew (from its own poles and residues)
# against closed forms and against an independent ngspice transient of the full net; the chooser
# stopping at the first q whose change to q+1 is below -tol (a tolerance just above a measured
# change stops there, just below goes on); a net kept unchanged when a reduced model would not
# have fewer nodes and fewer elements, on each side of that rule; the basis note when the net
# has resistors to ground. It fails if a step figure drifts from ngspice, the chooser stops one
# q early or late, a net grows, or a kept deck differs from its input.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require wovelkern
source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate ngspice {ngspice}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set gcd [file join $here fixtures gcd gcd.spef]
set work [makeDirectory order_run]

proc rel {a b} { expr {abs($a - $b) / abs($b)} }

# --- step metrics of a dense model: closed forms -----------------------------------------------
# One RC section, driver -R- sink with C: y = 1 - exp(-t/tau), tau = (R + Rd) C:
# 50 % at tau ln 2, 20-80 % in tau ln 4.
test step-closed-1 {single RC, ideal step and behind rdrive: tau ln 2 and tau ln 4} -body {
    set out {}
    foreach rd {0 250.0} {
        set R 1000.0; set C 1e-13
        set m [::wovelkern::step_metrics [list [list [expr {1/$R}] [expr {-1/$R}]] [list [expr {-1/$R}] [expr {1/$R}]]] \
            [list {0 0} [list 0 $C]] 2 0 $rd]
        set tau [expr {($R + $rd) * $C}]
        lappend out [expr {[rel [lindex [dict get $m delay] 1] [expr {$tau * log(2)}]] < 1e-12}] \
            [expr {[rel [lindex [dict get $m slew] 1] [expr {$tau * log(4)}]] < 1e-12}]
    }
    set out
} -result {1 1 1 1}

test step-closed-2 {a factor of 2 in C doubles both figures (no saturation or clamp)} -body {
    set G {{1e-3 -1e-3} {-1e-3 1e-3}}
    set a [::wovelkern::step_metrics $G {{0 0} {0 1e-13}} 2 0 0]
    set b [::wovelkern::step_metrics $G {{0 0} {0 2e-13}} 2 0 0]
    list [format %.9f [expr {[lindex [dict get $b delay] 1] / [lindex [dict get $a delay] 1]}]] \
        [format %.9f [expr {[lindex [dict get $b slew] 1] / [lindex [dict get $a slew] 1]}]]
} -result {2.000000000 2.000000000}

# --- reported step figures against ngspice on the full net -----------------------------------
# The automatic order's figures (tol 1e-3) against a transient of the whole SPICE net: within
# 2e-3 (twice the tolerance; measured worst 8.4e-4, the line's slew).
foreach {sp rd} {tree.sp 0 tree.sp 200 line.sp 0} {
    test step-ngspice-$sp-$rd "reported delay and slew of $sp (rdrive $rd) against ngspice on the full net" -constraints ngspice -body {
        set net [::wovel::read_net [file join $cases $sp]]
        set red [::wovel::reduce_net $net -rdrive $rd]
        set ref [::wovel::ngspice_step_metrics [file join $cases $sp] [dict get $net name] [dict get $net pins] \
            [dict get $net driver] $rd [file join $work step_$sp$rd] [expr {[::wovel::rc_bound $net] / 4}]]
        set bad {}
        foreach p [dict get $net pins] d [dict get $red delay] s [dict get $red slew] {
            if {$p eq [dict get $net driver]} continue
            foreach what {delay slew} v [list $d $s] {
                set e [rel $v [dict get $ref $p $what]]
                if {$e > 2e-3} { lappend bad "$p $what [format %.3e $e]" }
            }
        }
        set bad
    } -result {}
}

# --- the chooser ---------------------------------------------------------------------------------
set treenet [::wovel::read_net [file join $cases tree.spef]]
set auto [::wovel::reduce_net $treenet]

test order-1 {default tol 1e-3: the first q whose change to q+1 is below tol} -body {
    set chosen [dict get $auto q]
    set ok 1
    foreach st [dict get $auto steps] {
        set c [expr {max([dict get $st delay_change], [dict get $st slew_change])}]
        if {[dict get $st q] < $chosen && $c < 1e-3} { set ok 0 }
        if {[dict get $st q] == $chosen && !($c < 1e-3)} { set ok 0 }
    }
    list $chosen [llength [dict get $auto steps]] $ok [expr {[dict get $auto last_change] < 1e-3}] [dict get $auto automatic]
} -result {3 3 1 1 1}

test order-2 {a tol just above the change at q = 1 stops at q = 1, just below goes on} -body {
    set st [lindex [dict get $auto steps] 0]
    set c [expr {max([dict get $st delay_change], [dict get $st slew_change])}]
    list [dict get [::wovel::reduce_net $treenet -tol [expr {$c * (1 + 1e-9)}]] q] \
        [expr {[dict get [::wovel::reduce_net $treenet -tol [expr {$c * (1 - 1e-9)}]] q] > 1}]
} -result {1 1}

test order-3 {a tol just above the change at q = 2 stops at q = 2, just below goes on to 3} -body {
    set st [lindex [dict get $auto steps] 1]
    set c [expr {max([dict get $st delay_change], [dict get $st slew_change])}]
    list [dict get [::wovel::reduce_net $treenet -tol [expr {$c * (1 + 1e-9)}]] q] \
        [dict get [::wovel::reduce_net $treenet -tol [expr {$c * (1 - 1e-9)}]] q]
} -result {2 3}

test order-4 {the chooser gives up past max_q with an error naming the last change} -body {
    set ::wovel::max_q 1
    try {
        catch {::wovel::reduce_net $treenet -tol 1e-9} msg opts
    } finally {
        set ::wovel::max_q 40
    }
    list [dict get $opts -errorcode] [regexp {did not settle: between q = 1 and 2 a sink's delay or slew still changed by} $msg]
} -result {{WOVELKERN ORDER} 1}

test order-5 {the command line reports the q chosen and the last change; the JSON holds every step} -body {
    set out [exec [file join $here .. bin wovel] reduce [file join $cases tree.spef] -out [file join $work t.sp] \
        -report [file join $work t.json]]
    package require json
    set f [open [file join $work t.json]]; set d [::json::json2dict [read $f]]; close $f
    list [regexp {order chosen: q 3, last change of delay or slew \S+ \(tol 1.00e-03\)} $out] \
        [dict get $d order_choice mode] [dict get $d q] [dict get $d order] [llength [dict get $d order_choice steps]]
} -result {1 automatic 3 12 3}

# --- kept -------------------------------------------------------------------------------------------
# Fewer nodes but not fewer elements (net_1 of the routed gcd: 23 pins on 42 nodes; a reduced
# model is dense on its 23 pins): kept.
test kept-1 {fewer nodes but more elements: kept, the deck is the input net} -body {
    set net [::wovel::read_net $gcd -net net_1]
    set done [::wovel::reduce_and_write $net -out [file join $work net1.sp]]
    set rep [dict get $done report]
    set back [dict get $done back]
    set red [dict get $done red]
    list [dict get $rep status] [expr {[dict get $red size] < [dict get $net nnodes]}] \
        [dict get $rep sizes input_nodes] [dict get $rep sizes output_nodes] \
        [expr {[dict get $rep sizes input_elements] == [dict get $rep sizes output_elements]}] \
        [expr {[dict get $back nres] + [dict get $back ncap] == [dict get $net nres] + [dict get $net ncap]}]
} -result {kept 1 42 42 1 1}

# Not fewer nodes but fewer elements (resp_val: two pins, one resistor, eleven capacitors; a
# reduced model has the same two nodes): kept.
test kept-2 {as many nodes though fewer elements: kept} -body {
    set net [::wovel::read_net $gcd -net resp_val]
    set rep [dict get [::wovel::reduce_and_write $net -out [file join $work rv.sp]] report]
    list [dict get $rep status] [dict get $rep sizes]
} -result {kept {input_nodes 2 input_elements 12 output_nodes 2 output_elements 12}}

test kept-3 {a kept deck has the input's elements and Elmore (same values to the printed digit)} -body {
    set net [::wovel::read_net $gcd -net net_1]
    set done [::wovel::reduce_and_write $net -out [file join $work net1b.sp]]
    set worst 0.0
    foreach sk [dict get $done report sinks] {
        set worst [expr {max($worst, [dict get $sk elmore rel_err])}]
    }
    expr {$worst < 1e-14}
} -result 1

test reduced-1 {fewer nodes and fewer elements: reduced} -body {
    set rep [dict get [::wovel::reduce_and_write $treenet -out [file join $work tree.sp]] report]
    list [dict get $rep status] [expr {[dict get $rep sizes output_nodes] < [dict get $rep sizes input_nodes]}] \
        [expr {[dict get $rep sizes output_elements] < [dict get $rep sizes input_elements]}]
} -result {reduced 1 1}

# --- resistors to ground ----------------------------------------------------------------------
test ground-1 {a net with resistors to ground: the basis says so, the pins get ground resistors, moments match} -body {
    set path [file join $work leak.sp]
    set f [open $path w]
    puts $f "* a 40-cell ladder with a 20 kohm leak at its far end\n.subckt leak a b"
    for {set k 1} {$k <= 40} {incr k} {
        set p [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set q [expr {$k == 40 ? "b" : "n$k"}]
        puts $f "R$k $p $q 25\nC$k $q 0 2f"
    }
    puts $f "R99 b 0 20k\n.ends"
    close $f
    set net [::wovel::read_net $path]
    set done [::wovel::reduce_and_write $net -order 6 -out [file join $work leak_red.sp]]
    set f [open [file join $work leak_red.sp]]; set text [read $f]; close $f
    set worst 0.0
    foreach sk [dict get $done report sinks] {
        foreach e [dict get $sk moments rel_err] { set worst [expr {max($worst, $e)}] }
    }
    list [dict get $done report basis] [regexp -line {^R\d+ b 0 } $text] [expr {$worst < 1e-9}]
} -result {{pact (resistors to ground at the pins)} 1 1}

cleanupTests
