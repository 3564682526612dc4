# Planted fault on the driver side (spec: driver_transistor_length_doubled). The pull-down
# transistor of input A in hd nand3_1 gets twice its length. Guards that the grid sees a driver
# fault where it is, on its value: the function and the arcs found by the DC runs stay those of
# nand3_1 (a DC level cannot see a slower transistor), while the stage delay of arc A (B=C=1)
# on the `line` net, faulted against unfaulted, moves past max(5 %, 2 ps) on the output's
# falling edge at every sink and stays inside it on the rising edge; hd inv_2 and nor2_1 decks
# written beside it do not move at all. If the fault stopped being caught, were caught on the
# wrong edge or cell, or surfaced as a simulator error instead of a value, a test here fails.
package require tcltest
namespace import ::tcltest::*
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}
set kit [testConstraint kit]
set work [makeDirectory driver_fault_run]
set workers [::wovel::pool::default_workers]

# The subckt text with the l= of the nfet whose gate is PIN multiplied by 2 (one device: an error
# if there is none or several).
proc double_pulldown_length {text pin} {
    set out {}
    set hits 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w 2] eq $pin && [string match *nfet* [lindex $w 5]]} {
            incr hits
            if {![regexp {(^|\s)l=([0-9.eE+-]+)([a-z]*)} $line -> pre num unit]} { error "no l= on $line" }
            set line [regsub {(^|\s)l=[0-9.eE+-]+[a-z]*} $line "\\1l=[expr {2 * $num}]$unit"]
        }
        lappend out $line
    }
    if {$hits != 1} { error "expected one nfet with gate $pin, found $hits" }
    return [join $out \n]
}

if {$kit} {
    set cases [file join [file dirname [file normalize [info script]]] cases]
    set net [::wovel::read_net [file join $cases line.sp]]
    set subckt [dict get $net name]
    set pins [dict get $net pins]
    ::wovel::free_net $net
    set settle [expr {4 * [dict get $::wovel::signoff::cases line settle]}]
    set good_text [::wovel::bench::cell_subckt hd nand3_1]
    set bad_text [double_pulldown_length $good_text A]
    set name [::wovel::bench::cell_name hd nand3_1]

    # Function and arcs of the faulted netlist: the DC runs read the netlist the process holds.
    ::wovel::arcs::run hd {nand3_1 inv_2 nor2_1} -rundir [file join $work arcs_good] -workers $workers
    set good_arcs [::wovel::arcs::arcs hd nand3_1]
    set good_fn [::wovel::arcs::function hd nand3_1]
    set nor_arcs [::wovel::arcs::arcs hd nor2_1]
    ::wovel::arcs::forget
    dict set ::wovel::bench::cell_cache hd $name $bad_text
    ::wovel::arcs::run hd {nand3_1} -rundir [file join $work arcs_bad] -workers $workers
    set bad_arcs [::wovel::arcs::arcs hd nand3_1]
    set bad_fn [::wovel::arcs::function hd nand3_1]
    ::wovel::arcs::forget
    dict set ::wovel::bench::cell_cache hd $name $good_text

    # Stage decks: every nand3_1 arc, inv_2 and nor2_1's arc A, unfaulted and with the faulted
    # nand3_1 netlist in the same deck (job key cells: the same pins, one device changed).
    set jobs {}
    set keys {}
    foreach {cell arcs} [list nand3_1 $good_arcs inv_2 [list [::wovel::bench::default_arc hd inv_2]] nor2_1 [lrange $nor_arcs 0 0]] {
        foreach arc $arcs {
            foreach variant {good bad} {
                set j [dict create family hd net_file [file join $cases line.sp] subckt $subckt pins $pins \
                    transition 0.2 settle $settle driver $cell arc $arc tag ${variant}_${cell}_[dict get $arc pin]]
                if {$variant eq "bad"} { dict set j cells [dict create $name $bad_text] }
                lappend jobs $j
                lappend keys [list $variant $cell [dict get $arc pin]]
            }
        }
    }
    set res [dict create]
    foreach k $keys r [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench]] {
        dict set res $k $r
    }
    # The gate of the grid, unfaulted as reference and faulted as the value.
    proc fault_gate {cell pin} {
        ::wovel::gate::delay [dict create net line family hd cell $cell arc $pin] \
            [dict get $::res [list good $cell $pin] sinks] [dict get $::res [list bad $cell $pin] sinks]
    }
    proc caught {cell pin} {
        lsort -unique [lmap v [dict get [fault_gate $cell $pin] violations] {list [dict get $v edge] [dict get $v kind]}]
    }
}

test driver-fault-1 {the faulted nand3_1 keeps its function and its arcs (pin, sense, side inputs)} -constraints kit -body {
    list [expr {$bad_fn eq $good_fn}] [expr {$bad_arcs eq $good_arcs}] $bad_fn \
        [lmap a $bad_arcs {list [dict get $a pin] [dict get $a sense] [dict get $a when]}]
} -result {1 1 {(!A) | (!B) | (!C)} {{A negative_unate B&C} {B negative_unate A&C} {C negative_unate A&B}}}

test driver-fault-2 {arc A: caught on the output's falling edge (delay and slew), not on its rising edge} -constraints kit -body {
    caught nand3_1 A
} -result {{fall delay} {fall slew}}

test driver-fault-3 {arc A: the fall delay grows by more than 5 % at every sink, and the rise delay moves by less than 1 %} -constraints kit -body {
    set out {}
    foreach v [dict get [fault_gate nand3_1 A] all] {
        if {[dict get $v kind] ne "delay"} continue
        set e [dict get $v rel_err]
        if {[dict get $v edge] eq "fall"} { lappend out [expr {$e > 0.05}] } else { lappend out [expr {abs($e) < 0.01}] }
    }
    lsort -unique $out
} -result 1

test driver-fault-4 {the other cells do not move: inv_2 and nor2_1 decks with the faulted nand3_1 beside them are identical in value} -constraints kit -body {
    list [caught inv_2 A] [caught nor2_1 A] \
        [expr {[dict get $res {good inv_2 A} sinks] eq [dict get $res {bad inv_2 A} sinks]}] \
        [expr {[dict get $res {good nor2_1 A} sinks] eq [dict get $res {bad nor2_1 A} sinks]}]
} -result {{} {} 1 1}

test driver-fault-5 {arcs B and C pass through A's transistor in the stack: their falling edges move too, their rising edges do not} -constraints kit -body {
    list [caught nand3_1 B] [caught nand3_1 C]
} -result {{{fall delay} {fall slew}} {{fall delay} {fall slew}}}

if {$kit} {
    foreach k [lsort [dict keys $res]] {
        if {[lindex $k 0] ne "bad"} continue
        set g [fault_gate {*}[lrange $k 1 2]]
        set w [dict get $g worst]
        puts [format "driver fault: %-12s worst %+.2f %% (%+.1f ps) %s %s %s" [lrange $k 1 2] \
            [expr {100 * [dict get $w rel_err]}] [expr {1e12 * [dict get $w abs_err]}] [dict get $w sink] [dict get $w edge] [dict get $w kind]]
    }
}
cleanupTests
