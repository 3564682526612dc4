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
#  - (issue 7) the driver is any arc of inv_2 buf_8 clkbuf_4 nand3_1 o21ai_1 xor2_1 mux2_1 nand2_1
#    nor2_1 of either library (-cell, -arc): a run warns, times a non-positive wire, does not read
#    the SPEF copy whose driver pin is the cell's X, times a driver sense other than the arc's
#    (xor2_1 A with B=0 rising, B=1 falling), keeps the worst slew over the cell's other groups,
#    accepts a planted wrong arc (sense swapped, side flipped, insensitive), or lets an unknown
#    cell reach sta.
# Sample nets are written here (3-sink tree, 100-segment line) so the check does not depend on the
# project's generator; the generator's own tests/cases/{tree,line}.spef are run too when present.
# Without PDK_ROOT, a family's Liberty or sta, each kit test fails naming what is missing.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
package require wovel

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll sta}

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

# --- issue 7: any driver arc -------------------------------------------------------------------
# One arc per driver cell kind; {} = the cell's default (one-input cells, from its Liberty function).
set arcs {
    inv_2    {}
    buf_8    {}
    clkbuf_4 {}
    nand3_1  {pin A out Y sense negative_unate side {B 1 C 1} when {(B&C)}}
    o21ai_1  {pin A1 out Y sense negative_unate side {A2 0 B1 1} when {(!A2&B1)}}
    xor2_1   {pin A out X sense positive_unate side {B 0} when {(!B)}}
    mux2_1   {pin S out X sense positive_unate side {A0 0 A1 1} when {(!A0&A1)}}
    nand2_1  {pin A out Y sense negative_unate side {B 1} when {(B)}}
    nor2_1   {pin A out Y sense negative_unate side {B 0} when {(!B)}}
}
set xor_pos {pin A out X sense positive_unate side {B 0}}
set xor_neg {pin A out X sense negative_unate side {B 1}}

proc arc_opts {fam cell arc tag} {
    set o [list -family $fam -spef $::tree -net tree -driver drv:Y -sinks $::sinks -transition 0.2 \
               -rundir [file join $::work $tag] -cell $cell]
    if {$arc ne ""} { lappend o -arc $arc }
    return $o
}

if {[testConstraint kit]} {
    set runs {}
    set cellkeys {}
    foreach fam $::wovel::config::families {
        foreach {cell arc} $arcs {
            lappend runs [arc_opts $fam $cell $arc $fam-cell-$cell]
            lappend cellkeys $fam,$cell
        }
        foreach k {pos neg} {
            lappend runs [arc_opts $fam xor2_1 [set xor_$k] $fam-xor-$k]
            lappend cellkeys $fam,xor_$k
        }
    }
    # A failed run leaves its error as the cell's result, so that the tests name it.
    set t0 [clock milliseconds]
    if {![catch {::wovel::sta::wire_delays_many $runs 2} cellres]} {
        foreach k $cellkeys r $cellres d $::wovel::sta::last_drivers ms $::wovel::sta::last_ms {
            set cres($k) $r
            set cdrv($k) $d
            set cms($k) $ms
        }
    } else {
        foreach k $cellkeys r $runs {
            if {[catch {::wovel::sta::wire_delays {*}$r} cres($k)]} {
                set cres($k) [list error $cres($k)]
                set cdrv($k) [dict create pin ? sense ? rise 0 fall 0 slew_rise 0 slew_fall 0]
            } else {
                set cdrv($k) [lindex $::wovel::sta::last_drivers 0]
            }
            set cms($k) [lindex $::wovel::sta::last_ms 0]
        }
    }
    puts "sta: [llength $runs] driver-arc runs in [expr {[clock milliseconds] - $t0}] ms (2 at once)"
}

test sta-0.5 {stage netlist of a multi-input driver: arc pin on `in`, side inputs tied, output pin on the net} -body {
    # Guards write_verilog's driver line: fails if the arc's pin is not on `in`, a side input is
    # not tied to its 1'b0/1'b1, the output pin is not the arc's `out`, or receivers stop being inv_2.
    ::wovel::sta::write_verilog [file join $work x.v] hdll tree drv:Y {s1:A s2:A} {} mux2_1 \
        {pin S out X sense positive_unate side {A0 0 A1 1}}
    set f [open [file join $work x.v]]; set v [read $f]; close $f
    list [regexp {sky130_fd_sc_hdll__mux2_1 drv \(\.S\(in\), \.A0\(1'b0\), \.A1\(1'b1\), \.X\(tree\)\);} $v] \
        [regexp -all {sky130_fd_sc_hdll__inv_2 s\d \(\.A\(tree\)} $v]
} -result {1 2}

test sta-0.6 {SPEF copy: driver pin Y renamed to the cell's X in *CONN, *CAP and *RES, *D updated, sinks untouched} -body {
    # Guards spef_driver_copy: fails if any driver token *2:Y survives (sta warns "pin drv:Y not
    # found" and times 0 ps wires), a sink pin changes, *D still names inv_2, or a SPEF that needs
    # no change is copied anyway.
    set src [file join $work d.spef]
    set f [open $tree]; set txt [read $f]; close $f
    regsub -line {^(\*I \*2:Y O)$} $txt {\1 *D sky130_fd_sc_hd__inv_2} txt
    set f [open $src w]; puts -nonewline $f $txt; close $f
    set dst [file join $work d_copy.spef]
    set wrote [::wovel::sta::spef_driver_copy $src $dst drv:Y X sky130_fd_sc_hd__buf_8]
    set f [open $dst]; set c [read $f]; close $f
    list $wrote [regexp -all {\*2:Y} $c] [regexp -all {\*2:X} $txt] [regexp -all {\*2:X} $c] \
        [expr {[regexp -all {\*2:Y} $txt] == [regexp -all {\*2:X} $c]}] \
        [regexp -all {:A\M} $c] [regexp -all {:A\M} $txt] \
        [regexp -line {^\*I \*2:X O \*D sky130_fd_sc_hd__buf_8$} $c] \
        [::wovel::sta::spef_driver_copy $tree [file join $work d_same.spef] drv:Y Y sky130_fd_sc_hd__inv_2] \
        [file exists [file join $work d_same.spef]] \
        [catch {::wovel::sta::spef_driver_copy $tree [file join $work d_no.spef] nodrv:Y X c} m] [string match *nodrv:Y* $m]
} -result {1 0 0 3 1 9 9 1 0 0 1 1}

test sta-0.7 {Liberty expressions (function, when) evaluate with ! & | ^ and parentheses} -body {
    # Guards lib_eval, used for a one-input cell's default sense and the arc's `when`: fails if an
    # operator is read wrongly (xor2, mux2, o21ai functions) or an unknown pin passes silently.
    list [::wovel::sta::lib_eval {(A&!B) | (!A&B)} {A 1 B 1}] [::wovel::sta::lib_eval {(A&!B) | (!A&B)} {A 0 B 1}] \
        [::wovel::sta::lib_eval {(A0&!S) | (A1&S)} {A0 0 A1 1 S 1}] [::wovel::sta::lib_eval {(!A1&!A2) | (!B1)} {A1 0 A2 0 B1 1}] \
        [::wovel::sta::lib_eval {A^B} {A 1 B 0}] [catch {::wovel::sta::lib_eval {(B&C)} {B 1}}]
} -result {0 1 1 1 1 1}

test sta-2.1 {every driver cell kind, both libraries: no sta warning, positive wire delays per sink, far sink slowest} -constraints kit -body {
    # Guards the generalised stage for inv_2 buf_8 clkbuf_4 nand3_1 o21ai_1 xor2_1 mux2_1 nand2_1
    # nor2_1 of hd and hdll: fails naming family, cell and sink if sta prints a warning (e.g. a
    # driver pin X missing from the SPEF, a pin the cell lacks), a wire delay is missing, 0 or not
    # in seconds, or s3 is not slower than s1; and if the SPEF copy is not used for an X output.
    set bad {}
    foreach fam $::wovel::config::families {
        foreach {cell arc} $arcs {
            set k $fam,$cell
            if {[log_warnings $fam-cell-$cell]} { lappend bad "$k warnings" }
            set r $cres($k)
            if {[lindex $r 0] eq "error"} { lappend bad "$k [lindex $r 1]"; continue }
            if {[lsort [dict keys $r]] ne $sinks} { lappend bad "$k keys [dict keys $r]" }
            dict for {s d} $r {
                dict for {q v} $d {
                    if {!($v > 0 && $v < 1e-7)} { lappend bad "$k $s $q=$v" }
                }
            }
            foreach tr {rise fall} {
                if {!([dict get $r s3:A $tr] > [dict get $r s1:A $tr])} { lappend bad "$k $tr s3 not slower than s1" }
            }
            set out [dict get $cdrv($k) pin]
            set copy [file exists [file join $work $fam-cell-$cell stage.spef]]
            if {$copy != ($out eq "drv/X")} { lappend bad "$k driver $out, SPEF copy $copy" }
        }
    }
    set bad
} -result {}

test sta-2.2 {the driver arc sta times: xor2_1 A gives a rising output for B=0 and a falling one for B=1} -constraints kit -body {
    # Guards that side-input constants select the arc (hd: two groups per pin without `when`;
    # hdll: `when` groups): fails if sta's path from a rising `in` does not reach the driver output
    # with the sense the function gives (parse would raise), or the two arcs' driver delays are the
    # same numbers (the constants would not have selected different timing groups).
    set out {}
    foreach fam $::wovel::config::families {
        set p $cdrv($fam,xor_pos)
        set n $cdrv($fam,xor_neg)
        set f [open [file join $work $fam-xor-pos sta.log]]; set lp [read $f]; close $f
        set f [open [file join $work $fam-xor-neg sta.log]]; set ln [read $f]; close $f
        lappend out $fam [regexp -line {^drv drv/X in_rise rise in_fall fall } $lp] \
            [regexp -line {^drv drv/X in_rise fall in_fall rise } $ln] \
            [dict get $p sense] [dict get $n sense] \
            [expr {abs([dict get $p rise] / [dict get $n rise] - 1) > 0.02}] \
            [expr {abs([dict get $p fall] / [dict get $n fall] - 1) > 0.05}]
    }
    set out
} -result {hd 1 1 positive_unate negative_unate 1 1 hdll 1 1 positive_unate negative_unate 1 1}

test sta-2.3 {the driver slew is the asked arc's, not the worst over the cell's groups (set_disable_timing)} -constraints kit -body {
    # Guards the disabling of every other edge into the driver pin: sta's delay calculation takes
    # the worst slew over all arcs into a pin, constant-disabled ones included, so without it
    # xor2_1 A with B=0 gets the negative_unate group's fall slew (the same as the B=1 arc's).
    # Fails if the two arcs' driver fall slews (and so the sink slews) are within 10 %.
    set bad {}
    foreach fam $::wovel::config::families {
        set sp [dict get $cdrv($fam,xor_pos) slew_fall]
        set sn [dict get $cdrv($fam,xor_neg) slew_fall]
        if {!($sp < 0.9 * $sn)} { lappend bad "$fam driver slew_fall B=0 $sp B=1 $sn" }
        set kp [dict get $cres($fam,xor_pos) s3:A slew_fall]
        set kn [dict get $cres($fam,xor_neg) s3:A slew_fall]
        if {!($kp < 0.9 * $kn)} { lappend bad "$fam s3 slew_fall B=0 $kp B=1 $kn" }
        set f [open [file join $work $fam-xor-pos sta.log]]; set l [read $f]; close $f
        if {[regexp -all -line {^wovel kept edge } $l] != 1 || [regexp -all -line {^wovel disabled edge } $l] != 3} {
            lappend bad "$fam kept/disabled edges: [regexp -all -inline -line {^wovel (?:kept|disabled) edge .*$} $l]"
        }
    }
    set bad
} -result {}

test sta-2.4 {planted faults: sense swapped, side input flipped, an insensitive arc: each fails naming the arc} -constraints kit -body {
    # Guards the check of sta's timed sense against the arc (parse): the fault arcs below would
    # otherwise return wire delays labelled with the wrong driver edge. Fails if any of them runs
    # through, or the error is not {WOVEL STA ARC} naming the arc (pin, side values, sense).
    set faults [list \
        hd   xor2_1 {pin A out X sense negative_unate side {B 0}} {*A->X (B=0, negative_unate)*rising output*} \
        hd   xor2_1 {pin A out X sense positive_unate side {B 1}} {*A->X (B=1, positive_unate)*falling output*} \
        hdll xor2_1 {pin A out X sense negative_unate side {B 0}} {*A->X (B=0, negative_unate)*rising output*} \
        hd   nand2_1 {pin A out Y sense positive_unate side {B 1}} {*A->Y (B=1, positive_unate)*falling output*} \
        hdll mux2_1 {pin S out X sense positive_unate side {A0 0 A1 0}} {*S->X (A0=0 A1=0, positive_unate)*0 timing arcs drv/S -> drv/X*}]
    set out {}
    set runs {}
    foreach {fam cell arc pat} $faults {
        lappend runs [arc_opts $fam $cell $arc fault-$fam-$cell-[llength $runs]]
    }
    foreach {fam cell arc pat} $faults r $runs {
        set rc [catch {::wovel::sta::wire_delays {*}$r} msg opts]
        lappend out [list $fam $cell $rc [lrange [dict get $opts -errorcode] 0 1] [string match $pat $msg]]
    }
    set out
} -result {{hd xor2_1 1 {WOVEL STA} 1} {hd xor2_1 1 {WOVEL STA} 1} {hdll xor2_1 1 {WOVEL STA} 1} {hd nand2_1 1 {WOVEL STA} 1} {hdll mux2_1 1 {WOVEL STA} 1}}

test sta-2.5 {unknown cell and bad arcs are refused before sta runs, naming the cell or pin} -constraints kit -body {
    # Guards the Liberty check in prepare: fails if a made-up cell reaches sta (its link error
    # would not name the cell clearly), or an arc with a wrong output, a missing side input, a
    # side value 2, or side values that contradict its `when` is accepted.
    set out {}
    set rc [catch {::wovel::sta::wire_delays {*}[arc_opts hd nocell_1 {} bad-nocell]} msg opts]
    lappend out $rc [dict get $opts -errorcode] [string match {*nocell_1*sky130_fd_sc_hd__nocell_1*not in the hd Liberty*} $msg] \
        [file exists [file join $work bad-nocell]]
    foreach {arc pat} {
        {pin A out Y sense positive_unate side {B 0}}           {*has output X, not Y*}
        {pin A out X sense positive_unate side {}}              {*side inputs {} must be exactly {B}*}
        {pin A out X sense positive_unate side {B 2}}           {*side input B*0 or 1*}
        {pin C out X sense positive_unate side {B 0}}           {*no input C*}
        {pin A out X sense positive_unate side {B 1} when (!B)} {*do not satisfy its when*}
        {pin A out X sense non_unate side {B 0}}                {*positive_unate or negative_unate*}
    } {
        set rc [catch {::wovel::sta::prepare {*}[arc_opts hdll xor2_1 $arc bad-arc]} msg]
        lappend out [expr {$rc && [string match $pat $msg]}]
    }
    lappend out [catch {::wovel::sta::prepare {*}[arc_opts hd nand2_1 {} bad-default]} msg] [string match {*inputs A, B*-arc*} $msg]
    set out
} -result {1 {WOVEL STA CELL} 1 0 1 1 1 1 1 1 1 1}

test sta-2.6 {a -cell run of inv_2 gives the default call's numbers; per-cell run times are reported} -constraints kit -body {
    # Guards that -cell inv_2 (Liberty-derived arc A->Y negative) is the same stage as a call
    # without -cell/-arc: fails if any sink value differs. Prints one sta run's wall time per cell.
    foreach fam $::wovel::config::families {
        set line "sta run ms $fam:"
        foreach {cell arc} $arcs { append line " $cell [set cms($fam,$cell)]" }
        puts $line
    }
    list [expr {$cres(hd,inv_2) eq $res(hd,tree)}] [expr {$cres(hdll,inv_2) eq $res(hdll,tree)}]
} -result {1 1}

file delete -force $work
cleanupTests
