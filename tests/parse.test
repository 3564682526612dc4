# Guards the readers' number rules and the hand net read both ways: SPICE numbers take scale
# suffixes and unit names but no octal or hex (010 is ten, 0x10 an error), IEEE 1481 numbers are
# plain decimals (no suffix, no hex), neither accepts a non-finite value; asym_tree.sp and
# asym_tree.spef (pF/kohm, name map, a coupling capacitor to another net) give the same elements
# and the same moments; -net picks a net; the command line stops on bad input with FILE:LINE and
# writes nothing. It fails if a number is scaled or refused wrongly, a unit or the name map is
# misread, coupling is not grounded, or a bad run leaves a file. (Every malformed file of
# tests/cases/bad/ is run through the command line by bad_inputs.test.) The rlc-* tests read the
# legal L/K/G and *INDUC decks of tests/cases/rlc/ at the reader level (this branch has no RLC
# reducer to run them through the command line).
package require tcltest
namespace import ::tcltest::*
package require wovel
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set bad [file join $cases bad]
set wovel [file join [file dirname $here] bin wovel]
::wovel::load_kernel

proc num {kind text} {
    if {[catch {::wovelkern::parse_number $kind $text} v]} { return error }
    return $v
}

test spice-number-1 {suffixes, units and exact decimal scaling} -body {
    lmap v {10f 1.5k 2meg 3m 4u 5n 6p 8.4718302f 10pF 1kohm 25mil 12ohm 1MEG 1M 1e3k 10fF} {num spice $v}
} -result {1e-14 1500.0 2000000.0 0.003 4e-6 5e-9 6e-12 8.4718302e-15 1e-11 1000.0 0.000635 12.0 1000000.0 0.001 1000000.0 1e-14}

test spice-number-2 {decimal, never octal: 010 is ten, 08 eight, 0100 a hundred} -body {
    lmap v {010 08 0100 010f} {num spice $v}
} -result {10.0 8.0 100.0 1e-14}

test spice-number-3 {a typo or hex is an error, not a value} -body {
    lmap v {1x 1.2.3 10pz abc 0x10 0X1F {} 1e} {num spice $v}
} -result {error error error error error error error error}

test spef-number-1 {IEEE 1481: decimal floats, 010 is ten} -body {
    lmap v {010 08 1.5 .5 -2.0e-3 1E3} {num spef $v}
} -result {10.0 8.0 1.5 0.5 -0.002 1000.0}

test spef-number-2 {IEEE 1481: no suffix, no unit, no hex} -body {
    lmap v {10k 1f 1pF 0x10 1.2.3 abc} {num spef $v}
} -result {error error error error error error}

test number-nonfinite-1 {no non-finite value in either format: overflow, underflow, NaN, inf} -body {
    list [lmap v {1e400 1e-400 NaN inf -inf 1e305t} {num spice $v}] [lmap v {1e400 1e-400 NaN inf -inf} {num spef $v}]
} -result {{error error error error error error} {error error error error error}}

test number-error-1 {the error says why} -body {
    list [catch {::wovelkern::parse_number spice 1e400} m1] $m1 [catch {::wovelkern::parse_number spef 10k} m2] $m2
} -result {1 {parse_number: '1e400': out of the range of a double} 1 {parse_number: '10k': not a number (IEEE 1481: [sign]digits[.digits][e[sign]digits])}}

test spice-net-1 {hand tree: pins, continuation, inline comments, suffixes} -body {
    set n [::wovel::read_net [file join $cases asym_tree.sp]]
    set els [lmap e [::wovel::net_elements $n] {lassign $e k a b v; list $k $a $b [format %.6g $v]}]
    ::wovel::free_net $n
    list [dict get $n name] [dict get $n pins] [dict get $n driver] $els
} -result {asym_tree {root a b} root {{R root n1 100} {R n1 a 400} {R n1 b 100} {C n1 0 1e-14} {C a 0 2e-14} {C b 0 5e-15}}}

test spef-net-1 {hand tree in SPEF: name map, pF/kohm, driver first, coupling to another net grounded} -body {
    set n [::wovel::read_net [file join $cases asym_tree.spef]]
    set caps 0.0
    set rs {}
    foreach e [::wovel::net_elements $n] {
        lassign $e k a b v
        if {$k eq "C"} {
            if {$b ne "0"} { error "capacitor $a-$b is not grounded" }
            set caps [expr {$caps + $v}]
        } else {
            lappend rs [format %.6g $v]
        }
    }
    ::wovel::free_net $n
    list [dict get $n name] [dict get $n pins] [dict get $n driver] [format %.6g $caps] $rs
} -result {asym_tree {drv:Y sa:A sb:A} drv:Y 3.5e-14 {100 400 100}}

test spef-net-2 {-net picks the second net} -body {
    set n [::wovel::read_net [file join $cases asym_tree.spef] -net victim]
    ::wovel::free_net $n
    list [dict get $n name] [dict get $n pins]
} -result {victim sb:Y}

test spice-net-2 {-net picks a subckt (case-insensitively)} -body {
    set n [::wovel::read_net [file join $bad sp_two_subckts.sp] -net SECOND]
    ::wovel::free_net $n
    list [dict get $n name] [dict get $n pins] [dict get $n nres]
} -result {second {a b} 2}

test spef-net-3 {SPICE and SPEF of the hand tree agree on moments by the tree walk (T_a 11.5 ps, T_b 4 ps)} -body {
    set a [::wovel::read_net [file join $cases asym_tree.sp]]
    set b [::wovel::read_net [file join $cases asym_tree.spef]]
    set ma [::wovel::tree_moments $a 2]
    set mb [::wovel::tree_moments $b 2]
    ::wovel::free_net $a
    ::wovel::free_net $b
    list [lmap x [dict get $ma a] {format %.6g $x}] [lmap x [dict get $mb sa:A] {format %.6g $x}] \
        [lmap x [dict get $ma b] {format %.6g $x}] [lmap x [dict get $mb sb:A] {format %.6g $x}]
} -result {{1 -1.15e-11 1.205e-22} {1 -1.15e-11 1.205e-22} {1 -4e-12 3.05e-23} {1 -4e-12 3.05e-23}}

test cli-1 {bad input through the command line: error names file:line, OUT and report not written} -body {
    set out [makeDirectory cli_out]
    set rc [catch {exec $wovel reduce [file join $bad floating_node.sp] \
        -order 4 -out [file join $out r.sp] -report [file join $out r.json]} msg]
    list $rc [string map [list $bad/ ""] $msg] [glob -nocomplain -directory $out *]
} -result {1 {wovel: floating_node.sp:5: node 'x' is floating: no resistor path to pin 'a'} {}}

test cli-2 {q = floor(order/ports) = 0 is an error, nothing written} -body {
    set out [makeDirectory cli_out2]
    set rc [catch {exec $wovel reduce [file join $cases asym_tree.sp] -order 2 -out [file join $out r.sp]} msg]
    list $rc $msg [glob -nocomplain -directory $out *]
} -result {1 {wovel: order 2 is below the port count 3 of net 'asym_tree': q = floor(order/ports) = 0 block iterations} {}}

test cli-3 {SPICE and SPEF of the hand tree report the same Elmore delays through the command line} -body {
    set out [makeDirectory cli_out3]
    package require json
    set res {}
    foreach f {asym_tree.sp asym_tree.spef} {
        exec $wovel reduce [file join $cases $f] -order 6 -out [file join $out $f.out.sp] -report [file join $out $f.json] 2>@1
        set ch [open [file join $out $f.json]]
        set d [::json::json2dict [read $ch]]
        close $ch
        lappend res [lmap s [dict get $d sinks] {format %.6g [dict get $s elmore original]}]
    }
    set res
} -result {{1.15e-11 4e-12} {1.15e-11 4e-12}}

# ---- inductors, mutual couplings (K), VCCS (G), *INDUC: reader level ----------------------------
# Guards the readers on legal RLC decks: every value style (1.5n, 300pH, 2nH, 1e-9, l=4n m=1),
# K before and after its inductors with case-folded names and k = 0, a G with a negative value
# and a control node used nowhere else, a quiet coupled line that reaches the driver by no DC
# path, *L_UNIT NH, an *INDUC triplet read as its worst, the name map in *INDUC. It fails if a
# value is scaled wrongly, a K points at the wrong inductor, an element is lost or reordered, a
# count is off, or the floating check refuses a quiet line (or stops refusing a floating node).
proc rlc_elements {h} {
    lmap e [::wovelkern::net_elements $h] {
        switch -- [lindex $e 0] {
            K { lassign $e k a b v line; list K $a $b [format %.6g $v] $line }
            G { lassign $e k p n cp cn v line; list G $p $n $cp $cn [format %.6g $v] $line }
            default { lassign $e k a b v line; list $k $a $b [format %.6g $v] $line }
        }
    }
}

test rlc-spice-1 {SPICE L, K, G: counts, total L, a quiet line accepted; an RC net counts none} -body {
    set h [::wovelkern::read_spice [file join $cases rlc coupled.sp]]
    set i [::wovelkern::net_info $h]
    set r [::wovelkern::read_spice [file join $cases asym_tree.sp]]
    set j [::wovelkern::net_info $r]
    ::wovelkern::net_delete $h
    ::wovelkern::net_delete $r
    list [dict get $i pins] [dict get $i nnodes] [dict get $i nres] [dict get $i ncap] [dict get $i nind] \
        [dict get $i nmut] [dict get $i nvccs] [format %.6g [dict get $i total_l]] \
        [dict get $j nind] [dict get $j nmut] [dict get $j nvccs] [dict get $j total_l]
} -result {{a1 b1 a2 b2} 10 3 4 5 3 1 8.8e-09 0 0 0 0.0}

test rlc-spice-2 {SPICE L, K, G elements: values, K indices into the L order, lines (a continued K at its first line)} -body {
    set h [::wovelkern::read_spice [file join $cases rlc coupled.sp]]
    set els [lrange [rlc_elements $h] 7 end]
    ::wovelkern::net_delete $h
    set els
} -result {{L m1 x1 1.5e-09 5} {L x1 b1 3e-10 6} {L m2 b2 2e-09 9} {L b1 t 1e-09 14} {L a2 q 4e-09 16} {K 0 2 0.3 3} {K 2 1 -0.1 12} {K 3 4 0 18} {G t 0 ctl 0 -0.001 19}}

test rlc-spef-1 {*INDUC under *L_UNIT 1 NH: triplet worst, name map, a quiet pin, the warning for a node not in *CONN} -body {
    set h [::wovelkern::read_spef [file join $cases rlc induc.spef]]
    set i [::wovelkern::net_info $h]
    set els [rlc_elements $h]
    ::wovelkern::net_delete $h
    list [dict get $i pins] [dict get $i nind] [dict get $i nmut] [format %.6g [dict get $i total_l]] \
        [lsearch -all -inline -index 0 $els L] [lmap w [dict get $i warnings] {dict get $w kind}]
} -result {{d:Y s:A q:A} 3 0 3.75e-09 {{L n:1 n:2 1.5e-09 29} {L n:2 s:A 2e-09 30} {L q:A x:B 2.5e-10 31}} INDUC_PIN_NOT_IN_CONN}

test rlc-spice-3 {-allow_negative admits negative R and C of a reduced deck, never a negative L} -body {
    list [catch {::wovelkern::read_spice [file join $bad sp_l_neg.sp] -allow_negative 1} m] [string map [list $bad/ ""] $m]
} -result {1 {sp_l_neg.sp:4: inductor 'L1' has value -1n: an inductance must be > 0}}

# Writes a deck of N inductors in series a -L1- n1 -L2- ... -LN- b, a capacitor at b, and the
# lines EXTRA (K lines or a closing inductor) before .ends.
proc rlc_chain {name n extra} {
    set lines [list "* generated by parse.test" ".subckt chain a b"]
    for {set k 1} {$k <= $n} {incr k} {
        set from [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set to [expr {$k == $n ? "b" : "n$k"}]
        lappend lines "L$k $from $to 1n"
    }
    lappend lines "C1 b 0 1f" {*}$extra ".ends chain"
    return [makeFile [join $lines \n] $name]
}

test rlc-loop-1 {a long loop of inductors: named around the loop from its earliest, at most ten names, at the closing line} -body {
    set f [rlc_chain loop12.sp 11 {"L12 b a 1n"}]
    list [catch {::wovelkern::read_spice $f} m] [string map [list [file dirname $f]/ ""] $m]
} -result {1 {loop12.sp:15: inductors L1, L2, L3, L4, L5, L6, L7, L8, L9, L10, ... (12 in all) form a loop of inductors only (no DC solution: G is singular)}}

test rlc-pd-1 {a chain of 200 inductors, neighbours coupled by k: PD at k = 0.45, not PD at k = 0.55 (though every |k| < 1)} -body {
    set res {}
    foreach k {0.45 0.55} {
        set ks {}
        for {set j 1} {$j < 200} {incr j} { lappend ks "K$j L$j L[expr {$j + 1}] $k" }
        set f [rlc_chain chain$k.sp 200 $ks]
        if {[catch {::wovelkern::read_spice $f} m]} {
            lappend res [string map [list [file dirname $f]/ ""] $m]
        } else {
            lappend res [dict get [::wovelkern::net_info $m] nmut]
            ::wovelkern::net_delete $m
        }
    }
    set res
} -result {199 {chain0.55.sp:402: mutual couplings of inductors L1, L2, L3, L4, L5, L6, L7, L8, L9, L10, ... (200 in all) make their inductance matrix not positive definite (each |k| < 1 is not enough)}}

# Guards against an RLC net reaching a kernel that ignores its inductors (a silently wrong
# model): moments and mna_check go through the MNA with inductor currents (rlc.cpp), so the
# inductors show in m2 and in the size of C; the O(n) tree walk refuses the net. Fails if the RC
# path takes the net (m2 without the L term, C of node size) or the tree walk accepts it.
test rlc-guard-1 {nets with inductors reach the RLC kernels; the tree walk refuses them} -body {
    set h [::wovelkern::read_spice [file join $cases rlc coupled.sp]]
    set info [::wovelkern::net_info $h]
    set mc [::wovelkern::mna_check $h]
    # C has one row per node and per inductor; its largest eigenvalue is an inductance (nH),
    # far above any capacitance of the net (fF).
    set res [list [expr {[dict get $mc c_max_eig] > 1e-10}] [dict get $info nind]]
    catch {::wovelkern::tree_moments $h 2 0} m opts
    lappend res [lindex [dict get $opts -errorcode] 1] [string map [list [file join $cases rlc]/ ""] $m]
    ::wovelkern::net_delete $h
    set res
} -result {1 5 TREE {coupled.sp:5: tree walk: inductor 'L1', not an RC tree}}

cleanupTests
