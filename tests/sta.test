# Guards the OpenSTA step (tcl/wovel/sta.tcl + sta/wire_delays.tcl): per-sink wire delays and sink
# slews of one SPEF net behind the family's inv_2, read from sta's timing edges. It fails when:
#  - sta prints any Warning/Error reading either family's Liberty (hd .lib, hdll .lib.gz) with the
#    generator's SPEF form (no *D on *CONN), or the net is not annotated;
#  - a wire delay is missing, not positive, not in seconds, or the far sink is not slower than
#    the near one;
#  - the numbers do not come from the SPEF: the same net with *C_UNIT 1 PF (caps x1000) must give
#    wire delays at least 50x larger;
#  - a SPEF that sta cannot map (internal nodes `net.5`, or a -net that names no SPEF net) is not
#    turned into a Tcl error that names the SPEF file;
#  - runs side by side (2 sta processes) differ from runs one after another;
#  - a bus's quiet line drivers are not in the stage netlist as inv_2 tied high, or a net whose
#    *INDUC sta drops (it then sees the lines cut: "partially annotated") gives numbers without
#    the caller's explicit -allow_partial 1.
# Sample nets are written here (3-sink tree, 100-segment line) so the check does not depend on the
# project's generator; the generator's own tests/cases/{tree,line}.spef are run too when present.
# Without PDK_ROOT or a family's Liberty the kit tests print "nokit: <reason>" and are skipped.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
package require wovel

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

set kitreason ""
foreach fam $::wovel::config::families {
    if {[catch {::wovel::sta::liberty $fam} msg]} { set kitreason $msg; break }
}
testConstraint kit [expr {$kitreason eq ""}]
if {$kitreason ne ""} { puts "nokit: $kitreason" }

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wovel-sta-test-[pid]]
file delete -force $work
file mkdir $work

# --- sample SPEF in the generator's form -------------------------------------------------------
# nodes: "inst:pin" or an integer k (internal node net:k); SEP joins net and k.
proc spef_write {path net caps ress {cunit FF} {sep :}} {
    set map [dict create $net 1]
    set k 2
    foreach c $caps {
        set n [lindex $c 0]
        if {![string is integer $n]} {
            set i [lindex [split $n :] 0]
            if {![dict exists $map $i]} { dict set map $i $k; incr k }
        }
    }
    set tot 0.0
    foreach c $caps { set tot [expr {$tot + [lindex $c 1]}] }
    set name [list apply {{map net sep n} {
        if {[string is integer $n]} { return "*[dict get $map $net]$sep$n" }
        lassign [split $n :] i p
        return "*[dict get $map $i]:$p"
    }} $map $net $sep]
    set f [open $path w]
    puts $f "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"$net\"\n*DATE \"Wed Dec 16 00:00:00 2026\"\n*VENDOR \"Wovel\""
    puts $f "*PROGRAM \"wovel gen_nets\"\n*VERSION \"0.1\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\""
    puts $f "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]"
    puts $f "*T_UNIT 1 NS\n*C_UNIT 1 $cunit\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*NAME_MAP"
    dict for {n id} $map { puts $f "*$id $n" }
    puts $f "\n*D_NET *1 $tot\n*CONN"
    dict for {n id} $map {
        if {$n eq $net} continue
        puts $f [expr {$n eq "drv" ? "*I *$id:Y O" : "*I *$id:A I"}]
    }
    puts $f "*CAP"
    set j 0
    foreach c $caps { puts $f "[incr j] [{*}$name [lindex $c 0]] [lindex $c 1]" }
    puts $f "*RES"
    set j 0
    foreach r $ress { puts $f "[incr j] [{*}$name [lindex $r 0]] [{*}$name [lindex $r 1]] [lindex $r 2]" }
    puts $f "*END"
    close $f
    return $path
}

# s1 near the driver, s3 at the end of the longest branch.
proc spef_tree {path args} {
    spef_write $path tree \
        {{drv:Y 0.5} {1 4.0} {2 6.0} {3 6.0} {4 8.0} {5 8.0} {6 8.0} {s1:A 0.5} {s2:A 0.5} {s3:A 0.5}} \
        {{drv:Y 1 40} {1 s1:A 30} {1 2 120} {2 3 150} {3 s2:A 30} {2 4 200} {4 5 250} {5 6 250} {6 s3:A 30}} \
        {*}$args
}

# 100 segments, 1 kohm and 200 fF in all; sinks tapped at segments 10, 50, 100.
proc spef_line {path} {
    set caps [list {drv:Y 0.1}]
    set ress {}
    set prev drv:Y
    for {set k 1} {$k <= 100} {incr k} {
        lappend caps [list $k 2.0]
        lappend ress [list $prev $k 10.0]
        set prev $k
    }
    lappend caps {s1:A 0.1} {s2:A 0.1} {s3:A 0.1}
    lappend ress {10 s1:A 1} {50 s2:A 1} {100 s3:A 1}
    spef_write $path line $caps $ress
}

set tree  [spef_tree [file join $work tree.spef]]
set line  [spef_line [file join $work line.spef]]
set treepf [spef_tree [file join $work tree_pf.spef] PF]
set dotted [spef_tree [file join $work tree_dot.spef] FF .]
set sinks {s1:A s2:A s3:A}

proc run {fam spef net tag args} {
    ::wovel::sta::wire_delays -family $fam -spef $spef -net $net -driver drv:Y -sinks $::sinks \
        -transition 0.2 -rundir [file join $::work $tag] {*}$args
}

proc log_warnings {tag} {
    set f [open [file join $::work $tag sta.log]]
    set n [regexp -all -line {Warning|Error} [read $f]]
    close $f
    return $n
}

# Runs shared by several tests, done once.
if {[testConstraint kit]} {
    foreach fam $::wovel::config::families {
        set res($fam,tree) [run $fam $tree tree $fam-tree]
        set res($fam,line) [run $fam $line line $fam-line]
    }
}

# --- no kit needed -------------------------------------------------------------------------------

test sta-0.1 {stage netlist: driver on `in`, one inv_2 receiver per sink, family cells} -body {
    set top [::wovel::sta::write_verilog [file join $work t.v] hdll tree drv:Y {s1:A s2:A}]
    set f [open [file join $work t.v]]; set v [read $f]; close $f
    list $top [regexp -all {sky130_fd_sc_hdll__inv_2} $v] \
        [regexp {sky130_fd_sc_hdll__inv_2 drv \(\.A\(in\), \.Y\(tree\)\);} $v] \
        [regexp {sky130_fd_sc_hdll__inv_2 s2 \(\.A\(tree\), \.Y\(out_2\)\);} $v]
} -result {wovel_stage 3 1 1}

test sta-0.2 {SDC holds only the input transition, in ns} -body {
    ::wovel::sta::write_sdc [file join $work t.sdc] 0.05
    set f [open [file join $work t.sdc]]; set s [read $f]; close $f
    list [regexp -all -line {^set_} $s] [regexp -line {^set_input_transition 0\.05 \[get_ports in\]$} $s]
} -result {1 1}

test sta-0.3 {bad pins and transitions are refused before sta runs} -body {
    list [catch {::wovel::sta::write_verilog [file join $work t.v] hd n drv:A {s1:A}} m1] \
        [catch {::wovel::sta::write_verilog [file join $work t.v] hd in drv:Y {s1:A}} m2] \
        [catch {::wovel::sta::write_sdc [file join $work t.sdc] -1} m3]
} -result {1 1 1}

# --- with the kit --------------------------------------------------------------------------------

test sta-1.1 {both families read Liberty and the generator-form SPEF with no warning} -constraints kit -body {
    set out {}
    foreach fam $::wovel::config::families {
        lappend out $fam [log_warnings $fam-tree] [log_warnings $fam-line]
    }
    set out
} -result {hd 0 0 hdll 0 0}

test sta-1.2 {result layout: every sink, four positive values in seconds} -constraints kit -body {
    set bad {}
    foreach fam $::wovel::config::families {
        foreach net {tree line} {
            set r $res($fam,$net)
            if {[lsort [dict keys $r]] ne $sinks} { lappend bad "$fam $net keys [dict keys $r]" }
            dict for {s d} $r {
                if {[lsort [dict keys $d]] ne {fall rise slew_fall slew_rise}} { lappend bad "$fam $net $s [dict keys $d]" }
                dict for {k v} $d {
                    if {!($v > 0 && $v < 1e-8)} { lappend bad "$fam $net $s $k=$v" }
                }
            }
        }
    }
    set bad
} -result {}

test sta-1.3 {far sink slower than the near one, both transitions} -constraints kit -body {
    set bad {}
    foreach fam $::wovel::config::families {
        foreach net {tree line} {
            set r $res($fam,$net)
            foreach tr {rise fall} {
                set d1 [dict get $r s1:A $tr]; set d2 [dict get $r s2:A $tr]; set d3 [dict get $r s3:A $tr]
                if {!($d1 < $d2 && $d2 < $d3)} { lappend bad "$fam $net $tr $d1 $d2 $d3" }
            }
        }
    }
    set bad
} -result {}

test sta-1.4 {the line's far-end delay is near its Elmore value (numbers are the SPEF's)} -constraints kit -body {
    # R*C/2 of the line plus R times the receiver pin caps (~4 fF): ~104 ps; the driver waveform
    # moves it by a few percent.
    set bad {}
    foreach fam $::wovel::config::families {
        set d [dict get $res($fam,line) s3:A rise]
        if {$d < 90e-12 || $d > 125e-12} { lappend bad "$fam $d" }
    }
    set bad
} -result {}

test sta-1.5 {caps x1000 (*C_UNIT 1 PF) give much larger wire delays} -constraints kit -body {
    set r [run hd $treepf tree hd-tree-pf]
    set bad {}
    foreach s $sinks {
        foreach tr {rise fall} {
            set ratio [expr {[dict get $r $s $tr] / [dict get $res(hd,tree) $s $tr]}]
            if {$ratio < 50} { lappend bad "$s $tr x$ratio" }
        }
    }
    set bad
} -result {}

test sta-1.6 {internal nodes `net.5`: sta warns, the wrapper fails naming the SPEF} -constraints kit -body {
    list [catch {run hd $dotted tree hd-tree-dot} msg opts] [dict get $opts -errorcode] \
        [string match "*$dotted*Warning*" $msg]
} -result {1 {WOVEL STA FAIL} 1}

test sta-1.7 {a -net that is not in the SPEF fails (net would be unannotated)} -constraints kit -body {
    list [catch {run hd $tree nosuchnet hd-tree-wrongnet} msg] [string match "*$tree*" $msg]
} -result {1 1}

test sta-1.8 {two processes at once give the same numbers as one after another} -constraints kit -body {
    set runs {}
    foreach fam $::wovel::config::families {
        lappend runs [list -family $fam -spef $tree -net tree -driver drv:Y -sinks $sinks \
                          -transition 0.2 -rundir [file join $work $fam-tree-par]]
    }
    set par [::wovel::sta::wire_delays_many $runs 2]
    expr {[lindex $par 0] eq $res(hd,tree) && [lindex $par 1] eq $res(hdll,tree)}
} -result 1

test sta-1.9 {the generator's committed nets run cleanly in both families} -constraints kit -body {
    set bad {}
    foreach net {tree line} {
        set spef [file join $cases $net.spef]
        if {![file exists $spef]} continue
        set f [open $spef]; set txt [read $f]; close $f
        set snk {}
        foreach {- i} [regexp -all -inline -line {^\*I \*(\d+):A I$} $txt] {
            regexp -line "^\\*$i (\\S+)$" $txt -> inst
            lappend snk $inst:A
        }
        foreach fam $::wovel::config::families {
            if {[catch {::wovel::sta::wire_delays -family $fam -spef $spef -net $net -driver drv:Y \
                           -sinks $snk -transition 0.05 -rundir [file join $work $fam-case-$net]} r]} {
                lappend bad $r
            } elseif {[dict size $r] != [llength $snk]} {
                lappend bad "$fam $net: [dict size $r] of [llength $snk] sinks"
            }
        }
    }
    set bad
} -result {}

test sta-0.4 {bus stage netlist: quiet drivers are inv_2 with A tied high on the same net, unmeasured receivers present} -body {
    ::wovel::sta::write_verilog [file join $work b.v] hd coupled2 drv:Y {s1:A s2:A} {drv2:Y}
    set f [open [file join $work b.v]]; set v [read $f]; close $f
    list [regexp {sky130_fd_sc_hd__inv_2 drv2 \(\.A\(1'b1\), \.Y\(coupled2\)\);} $v] \
        [regexp {sky130_fd_sc_hd__inv_2 s2 \(\.A\(coupled2\), \.Y\(out_2\)\);} $v] \
        [catch {::wovel::sta::write_verilog [file join $work b.v] hd coupled2 drv:Y {s1:A} {drv2:A}}]
} -result {1 1 1}

test sta-1.10 {an RLC bus is refused as partially annotated, and timed only with -allow_partial 1} -constraints kit -body {
    set spef [file join $cases coupled2.spef]
    set o [list -family hd -spef $spef -net coupled2 -driver drv:Y -sinks s1:A -quiet drv2:Y -unmeasured s2:A -transition 0.05]
    set rc [catch {::wovel::sta::wire_delays {*}$o -rundir [file join $work bus-strict]} msg]
    set r [::wovel::sta::wire_delays {*}$o -allow_partial 1 -rundir [file join $work bus-partial]]
    set f [open [file join $work bus-partial sta.log]]; set log [read $f]; close $f
    list $rc [string match "*not (fully) annotated*" $msg] [dict keys $r] \
        [regexp -line {^wovel partial annotation accepted for drv/Y$} $log]
} -result {1 1 s1:A 1}

file delete -force $work
cleanupTests
