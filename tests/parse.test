# Guards the two readers and the command line's handling of bad input: every bad file must stop
# with an error naming the file and the line, no OUT may be left behind, and SPICE and SPEF of
# the same net must give the same model (units, name map, coupling grounded). It fails if a
# reader accepts a bad net, blames the wrong line, or scales a unit wrongly.
package require tcltest
namespace import ::tcltest::*
package require wovel
set cases [file join [file dirname [file normalize [info script]]] cases]
set bad [file join $cases bad]

proc read_error {file} {
    if {![catch {::wovel::read_net $file} msg opts]} { return "accepted" }
    return [list [lindex [dict get $opts -errorcode] 1] [string map [list [file dirname $file]/ ""] $msg]]
}

test spice-number-1 {suffixes, units and exact decimal scaling} -body {
    lmap v {10f 1.5k 2meg 3m 4u 5n 6p 8.4718302f 10pF 1kohm 25mil 12ohm} {::wovel::parse_spice_number $v}
} -result {1e-14 1500.0 2000000.0 0.003 4e-6 5e-9 6e-12 8.4718302e-15 1e-11 1000.0 0.000635 12.0}

test spice-number-2 {a typo is an error, not a value} -body {
    lmap v {1x 1.2.3 10pz abc} {catch {::wovel::parse_spice_number $v}}
} -result {1 1 1 1}

test bad-spice-1 {unknown element, with file and line} -body { read_error [file join $bad unknown_element.sp] } \
    -result {INPUT {unknown_element.sp:4: unknown element 'L1' in subckt 'n': an RC net holds only R and C}}
test bad-spice-2 {missing .ends points at the .subckt line} -body { read_error [file join $bad missing_ends.sp] } \
    -result {INPUT {missing_ends.sp:2: missing .ends for subckt 'n'}}
test bad-spice-3 {floating node} -body { read_error [file join $bad floating_node.sp] } \
    -result {FLOATING {floating_node.sp:5: node 'x' is floating: no resistor path to pin 'a'}}
test bad-spice-4 {R = 0} -body { read_error [file join $bad zero_r.sp] } \
    -result {INPUT {zero_r.sp:4: resistor 'R2' has value 0: a short is not an RC element}}
test bad-spice-5 {R < 0} -body { read_error [file join $bad negative_r.sp] } \
    -result {INPUT {negative_r.sp:4: element 'R2' has negative value -5.0}}
test bad-spice-6 {bad number} -body { read_error [file join $bad bad_number.sp] } \
    -result {INPUT {bad_number.sp:4: element 'C1': not a SPICE number: '1.2.3f'}}
test bad-spef-1 {unknown SPEF unit} -body { read_error [file join $bad unknown_unit.spef] } \
    -result {UNIT {unknown_unit.spef:7: unknown unit 'ZF' in *C_UNIT (known: PF, FF)}}
test bad-spef-2 {missing *END} -body { read_error [file join $bad missing_end.spef] } \
    -result {INPUT {missing_end.spef:11: missing *END for *D_NET 'n'}}
test bad-spef-3 {floating SPEF nodes} -body { read_error [file join $bad floating_node.spef] } \
    -result {FLOATING {floating_node.spef:20: node 'n:2' is floating: no resistor path to pin 'd:Y'}}
test bad-spef-4 {R = 0 in SPEF} -body { read_error [file join $bad zero_r.spef] } \
    -result {INPUT {zero_r.spef:19: resistor 2 between 'n:1' and 's:A' must be > 0 (got 0.0)}}

test bad-spef-5 {a *N reference missing from the name map} -body { read_error [file join $bad missing_map_entry.spef] } \
    -result {INPUT {missing_map_entry.spef:27: name map has no entry *2 (in '*2:Y')}}

test spice-net-1 {pins, continuation, inline comments, suffixes} -body {
    set n [::wovel::read_net [file join $cases asym_tree.sp]]
    list [dict get $n name] [dict get $n pins] [dict get $n driver] \
        [lmap e [dict get $n elements] {lrange $e 0 3}]
} -result {asym_tree {root a b} root {{R root n1 100.0} {C n1 0 1e-14} {R n1 a 400.0} {C a 0 2e-14} {R n1 b 100.0} {C b 0 5e-15}}}

test spef-net-1 {name map, pF/kohm units, driver first, coupling to another net grounded} -body {
    set n [::wovel::read_net [file join $cases asym_tree.spef]]
    set caps 0.0
    foreach e [dict get $n elements] { if {[lindex $e 0] eq "C"} { set caps [expr {$caps + [lindex $e 3]}] } }
    list [dict get $n name] [dict get $n pins] [format %.6g $caps] \
        [lmap e [dict get $n elements] {if {[lindex $e 0] ne "R"} continue; format %.6g [lindex $e 3]}]
} -result {asym_tree {drv:Y sa:A sb:A} 3.5e-14 {100 400 100}}

test spef-net-2 {-net picks the second net} -body {
    dict get [::wovel::read_net [file join $cases asym_tree.spef] -net victim] pins
} -result {sb:Y}

test spef-net-3 {SPICE and SPEF of the hand tree agree on moments by the tree walk} -body {
    set a [::wovel::tree_moments [::wovel::read_net [file join $cases asym_tree.sp]] 2]
    set b [::wovel::tree_moments [::wovel::read_net [file join $cases asym_tree.spef]] 2]
    list [lmap x [dict get $a a] {format %.6g $x}] [lmap x [dict get $b sa:A] {format %.6g $x}]
} -result {{1 -1.15e-11 1.205e-22} {1 -1.15e-11 1.205e-22}}

test cli-1 {bad input through the command line: error names file:line, OUT not written} -body {
    set out [makeDirectory cli_out]
    set rc [catch {exec [file join [file dirname $cases] .. bin wovel] reduce [file join $bad floating_node.sp] \
        -order 4 -out [file join $out r.sp] -report [file join $out r.json]} msg]
    list $rc [regexp {floating_node.sp:5: node 'x' is floating} $msg] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test cli-2 {q = floor(order/ports) = 0 is an error} -body {
    set out [makeDirectory cli_out2]
    set rc [catch {exec [file join [file dirname $cases] .. bin wovel] reduce [file join $cases asym_tree.sp] \
        -order 2 -out [file join $out r.sp]} msg]
    list $rc [regexp {order 2 is below the port count 3} $msg] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

cleanupTests
