# Guards the readers' number rules and the hand net read both ways: SPICE numbers take scale
# suffixes and unit names but no octal or hex (010 is ten, 0x10 an error), IEEE 1481 numbers are
# plain decimals (no suffix, no hex), neither accepts a non-finite value; asym_tree.sp and
# asym_tree.spef (pF/kohm, name map, a coupling capacitor to another net) give the same elements
# and the same moments; -net picks a net; the command line stops on bad input with FILE:LINE and
# writes nothing. It fails if a number is scaled or refused wrongly, a unit or the name map is
# misread, coupling is not grounded, or a bad run leaves a file. (Every malformed file of
# tests/cases/bad/ is run through the command line by bad_inputs.test.)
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

cleanupTests
