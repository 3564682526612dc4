# Planted faults: each breaks one step on purpose and asserts that the named gate fails on its
# value, on the sink and arc the fault touches (never through a simulator error). An input fault
# is an edit of an input copy; a code fault is a patch from tests/patches/ applied to a scratch
# copy of the project (tests/patched.tcl), built there and run in a child tclsh, its results
# checked here with the product's own gates. The product itself has no fault switch.
#   spef_cap_x1000            tree read with *C_UNIT PF instead of FF (input edit): caught by the
#                             original's Elmore against ngspice AC on the separately written
#                             SPICE copy
#   sink_ports_swapped_in_B   reduce_ports_swapped_in_B.patch: tree, ports s1 and s2 swapped in
#                             B: caught per sink by moments and by the transistor-level delay
#                             of exactly those two sinks
#   order_cut_to_one_block    reduce_one_block.patch: line, Arnoldi stopped after one block
#                             while the claim stays q = 4: caught by m2, m3 and by the far-sink
#                             fall slew in ngspice
#   order_cut_to_one_moment_on_long_mesh
#                             reduce_one_block.patch: mesh_long, one block while the claim stays
#                             q = 4 (m0..m7): caught by m2, m3 at the far sink and by its slew in
#                             ngspice behind an ideal 0.05 ns ramp. Behind inv_2 it is not
#                             caught, by design: the cut deck is the sign-off's own order-2 deck
#                             (q = 1), which passes gate 3 there (the driver's 3.5-19 kohm
#                             dominate); a test checks that identity, so the two facts cannot
#                             drift apart.
# The same two patches are also checked at the kernel's level (fault-kernel-*: the reduced G and
# C of the copy, their moments taken by the product's kernel), and the unpatched product must
# give the clean result on every check that catches a fault. If a fault stopped being caught,
# were caught on the wrong sink or by an error, or the product caught a fault it does not have,
# a test fails.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require wovelkern

set here [file dirname [file normalize [info script]]]
source [file join $here patched.tcl]
source [file join $here kernel_nets.tcl]
set cases [file join $here cases]
source [file join $here needs.tcl]
::needs::gate kit {hd hdll ngspice}
::needs::gate ngspice {ngspice}
set kit [testConstraint kit]
set work [makeDirectory faults_run]
set workers [::wovel::pool::default_workers]

proc kinds {res} {
    lsort [lmap v [dict get $res violations] {list [dict get $v sink] [dict get $v kind]}]
}

# --- spef_cap_x1000 ---------------------------------------------------------------------------
set f [open [file join $cases tree.spef]]; set text [read $f]; close $f
set bad_spef [file join $work tree_cx1000.spef]
set f [open $bad_spef w]; puts -nonewline $f [string map {"*C_UNIT 1 FF" "*C_UNIT 1 PF"} $text]; close $f
set tree_sp [::wovel::read_net [file join $cases tree.sp]]
if {[testConstraint ngspice]} {
    set acref [::wovel::ngspice_ac_elmore [file join $cases tree.sp] tree [dict get $tree_sp pins] drv_Y 0.0 \
        [file join $work ac] [::wovel::rc_bound $tree_sp]]
}

test fault-spef-cap-1 {C x1000 is caught at every sink by the independent ngspice AC Elmore} -constraints ngspice -body {
    # Guards the independent reference: the Elmore of the PF-read tree against ngspice AC on the
    # SPICE copy. Fails if a sink passes or the ratio is not the unit's 1000.
    set rep [::wovel::reduce_file $bad_spef -order 8 -out [file join $work cx.sp]]
    set ac [dict create]
    foreach p {s1:A s2:A s3:A} { dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]] }
    set g [::wovel::gate::elmore_reference $rep $ac ngspice_ac]
    list [kinds $g] [lsort -unique [lmap v [dict get $g violations] {format %.1f [expr {[dict get $v value] / [dict get $v ref]}]}]]
} -result {{{s1:A elmore} {s2:A elmore} {s3:A elmore}} 1000.0}

test fault-spef-cap-2 {the same fault is invisible to original-vs-reduced moments (why the reference must be independent)} -body {
    # Guards the reason the reference must be independent: reduced and original share the wrong
    # unit, so the moments gate sees nothing. Fails if it reports anything.
    set rep [::wovel::reduce_file $bad_spef -order 8 -out [file join $work cx.sp]]
    kinds [::wovel::gate::moments $rep]
} -result {}

test fault-spef-cap-3 {the unfaulted SPEF passes the same check} -constraints ngspice -body {
    # Guards the clean baseline of fault-spef-cap-1. Fails if the correct SPEF fails the check.
    set rep [::wovel::reduce_file [file join $cases tree.spef] -order 8 -out [file join $work ok.sp]]
    set ac [dict create]
    foreach p {s1:A s2:A s3:A} { dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]] }
    kinds [::wovel::gate::elmore_reference $rep $ac ngspice_ac]
} -result {}

# --- the product has no fault switch ---------------------------------------------------------
test fault-noswitch-1 {the product refuses the former fault switches as unknown options} -body {
    # Guards the rule that a planted fault is a patch on a copy, never a switch in the product.
    # Fails if reduce_net, reduce_and_write, reduce_file or paths::simulate accepts a -fault*
    # option (silently or not), or if deck_text still takes a fault argument.
    set tree_net [::wovel::read_net [file join $cases tree.sp]]
    set out {}
    foreach o {{-fault_max_blocks 1} {-fault_swap_ports {1 2}} {-fault_no_augment 1}} {
        lappend out [catch {::wovel::reduce_net $tree_net -order 8 {*}$o} msg opts] [dict get $opts -errorcode]
        lappend out [catch {::wovel::reduce_and_write $tree_net -order 8 -out [file join $work noswitch.sp] {*}$o} msg opts] \
            [dict get $opts -errorcode]
        lappend out [catch {::wovel::reduce_file [file join $cases tree.sp] -order 8 -out [file join $work noswitch.sp] {*}$o} msg opts] \
            [dict get $opts -errorcode]
    }
    ::wovel::free_net $tree_net
    lappend out [catch {::wovel::paths::simulate {} hd -fault {0 {side 1}}} msg opts] [dict get $opts -errorcode] \
        [info args ::wovel::paths::deck_text] [file exists [file join $work noswitch.sp]]
} -result [list {*}[lrepeat 9 1 {WOVEL USAGE}] 1 {WOVEL PATHS OPTION} {p family hdr transition loadpins dir} 0]

# --- the patched copies -----------------------------------------------------------------------
# One copy per patch, built once for this file (only the patched object is compiled again).
set copy_swap [::patched::copy reduce_ports_swapped_in_B [file join $work copy_swap]]
set copy_cut [::patched::copy reduce_one_block [file join $work copy_cut]]

# The child's last line names the wovelkern it loaded; a run on any other than the copy's own
# would check the product instead of the fault.
proc in_copy {dest script} {
    set lib [::patched::run $dest "$script\npackage require wovelkern\nputs \[list \[lsearch -inline -index 1 \[info loaded\] Wovelkern\]\]"]
    if {![string match [file join $dest ext]/* [lindex $lib 0 0]]} { error "the copy's run loaded [lindex $lib 0 0], not $dest's wovelkern" }
}

# Reduce the case file IN at -order 8 in the copy DEST, writing OUT; returns {report red} of that
# run, handed back through OUT.dict.
proc copy_reduce {dest in out} {
    in_copy $dest [string cat "set in [list $in]; set out [list $out]\n" {
        set net [::wovel::read_net $in]
        set done [::wovel::reduce_and_write $net -order 8 -out $out]
        ::wovel::write_file $out.dict [list [dict get $done report] [dict get $done red]]
    }]
    return [::wovel::read_file $out.dict]
}

# The same reduction by the unpatched product: {report red}.
proc clean_reduce {in out} {
    set net [::wovel::read_net $in]
    set done [::wovel::reduce_and_write $net -order 8 -out $out]
    ::wovel::free_net $net
    ::wovel::free_net [dict get $done back]
    return [list [dict get $done report] [dict get $done red]]
}

# Run ::wovelkern::reduce on the element-list net NET (n rl cl ports) at q = Q in the copy DEST;
# returns the reduction dict.
proc copy_kernel_reduce {dest net q out} {
    in_copy $dest [string cat "set net [list $net]; set q $q; set out [list $out]\n" {
        package require wovelkern
        lassign $net n rl cl ports
        ::wovel::write_file $out [::wovelkern::reduce $n $rl $cl $ports $q]
    }]
    return [::wovel::read_file $out]
}

# Moments m0..mK at every port of a reduction dict RED, taken by the product's kernel.
proc red_moments {red k} {
    lassign [reducedNetwork $red] rn rl cl ports
    ::wovelkern::moments $rn $rl $cl $ports 0 0 $k
}

# --- sink_ports_swapped_in_B ------------------------------------------------------------------
lassign [copy_reduce $copy_swap [file join $cases tree.sp] [file join $work tree_swapped.sp]] swap_rep
lassign [clean_reduce [file join $cases tree.sp] [file join $work tree_ok.sp]] tree_ok_rep

test fault-swap-1 {swapped ports: moments fail at s1 and s2, every claimed order, and not at s3; clean: none} -body {
    # Guards the moments gate per sink against swapped columns of B. Fails if s1 or s2 passes an
    # order, s3 fails, or the unpatched product's deck fails anywhere.
    list [kinds [::wovel::gate::moments $swap_rep]] [kinds [::wovel::gate::moments $tree_ok_rep]]
} -result {{{s1_A m1} {s1_A m2} {s1_A m3} {s2_A m1} {s2_A m2} {s2_A m3}} {}}

test fault-swap-2 {swapped ports: the Elmore delays are exchanged, not scaled; clean: each sink its own} -body {
    # Guards what the swap does to the values: each swapped sink's reduced Elmore is the other
    # sink's original (to 1e-9), 1.95 times its own. Fails if the exchange is not exact or the
    # unpatched product exchanges anything.
    set out {}
    foreach rep [list $swap_rep $tree_ok_rep] {
        set e [dict create]
        foreach sk [dict get $rep sinks] {
            dict set e [dict get $sk pin] [list [dict get $sk elmore original] [dict get $sk elmore reduced]]
        }
        lassign [dict get $e s1_A] o1 r1
        lassign [dict get $e s2_A] o2 r2
        lappend out [expr {abs($r1 / $o2 - 1) < 1e-9}] [expr {abs($r2 / $o1 - 1) < 1e-9}] [format %.2f [expr {$r1 / $o1}]]
    }
    set out
} -result {1 1 1.95 0 0 1.00}

test fault-swap-3 {swapped ports: passivity cannot see it (Re(Y) is unchanged)} -body {
    # Guards the known blind spot: the port swap leaves Re(Y) unchanged, so passivity passes.
    # Fails if the passivity gate reports a violation (it would then be checking something else).
    dict get [::wovel::gate::passivity tree [dict get $swap_rep passivity]] violations
} -result {}

test fault-swap-4 {swapped ports: transistor-level delay fails at s1 and s2 only, hd and hdll; clean: nowhere} -constraints kit -body {
    # Guards gate 3 behind real drivers: the swapped deck misses on delay at exactly s1 and s2 in
    # both libraries; the unpatched deck passes. Fails on any other sink, a missing delay
    # violation, or a violation of the clean deck.
    set jobs {}
    foreach fam {hd hdll} {
        foreach {m file} [list full [file join $cases tree.sp] swapped [file join $work tree_swapped.sp] \
                              clean [file join $work tree_ok.sp]] {
            lappend jobs [dict create family $fam net_file $file subckt tree pins [dict get $tree_sp pins] \
                transition 0.2 settle 10 tag ${m}_$fam]
        }
    }
    set res [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_swap]]
    set out {}
    foreach {full sw ok} $res {
        set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $sw sinks]]
        lappend out [lsort -unique [lmap v [dict get $g violations] {dict get $v sink}]] \
            [expr {[lsearch -glob [lmap v [dict get $g violations] {dict get $v kind}] delay] >= 0}] \
            [llength [dict get [::wovel::gate::delay {} [dict get $full sinks] [dict get $ok sinks]] violations]]
    }
    set out
} -result {{s1_A s2_A} 1 0 {s1_A s2_A} 1 0}

test fault-kernel-2 {swapped ports at the kernel: reduced pin 1 carries the input's port-2 moments; clean: its own} -body {
    # Guards the patch at the kernel's level (the asymmetric hand-computed tree, q = 2): the copy's
    # reduced G and C, their moments taken by the product's kernel. Fails if pin 1's m1 stays
    # within 20 % of the input's pin 1 or misses the input's pin 2 by more than 1e-9, or if the
    # unpatched kernel does not give pin 1 its own m1.
    set orig [::wovelkern::moments 4 $treeR $treeC $treePorts 0 0 3]
    set red [copy_kernel_reduce $copy_swap [list 4 $treeR $treeC $treePorts] 2 [file join $work kernel_swap.dict]]
    set pin1 [lindex [red_moments $red 3] 1 1]
    set clean1 [lindex [red_moments [::wovelkern::reduce 4 $treeR $treeC $treePorts 2] 3] 1 1]
    list [expr {abs($pin1 - [lindex $orig 1 1]) / abs([lindex $orig 1 1]) > 0.2}] \
        [expr {abs($pin1 - [lindex $orig 2 1]) <= 1e-9 * abs([lindex $orig 2 1])}] \
        [expr {abs($clean1 - [lindex $orig 1 1]) <= 1e-9 * abs([lindex $orig 1 1])}]
} -result {1 1 1}

# --- order_cut_to_one_block -------------------------------------------------------------------
set line_sp [::wovel::read_net [file join $cases line.sp]]
lassign [copy_reduce $copy_cut [file join $cases line.sp] [file join $work line_cut.sp]] cut_rep cut_red
lassign [clean_reduce [file join $cases line.sp] [file join $work line_ok.sp]] line_ok_rep line_ok_red

test fault-cut-1 {one block while q = 4 is claimed: the claim stays and m1 stays exact; clean: four blocks} -body {
    # Guards the shape of the fault: the copy built one block, keeps q = 4 and the claim of 8
    # moments, and m1 is still exact. Fails if the patch did not cut (or the clean product did).
    set sk [lindex [dict get $cut_rep sinks] 0]
    list [dict get $cut_red q] [dict get $cut_red blocks] [dict get $cut_rep claimed_moments] \
        [expr {[lindex [dict get $sk moments rel_err] 0] < 1e-9}] [dict get $line_ok_red blocks]
} -result {4 1 8 1 4}

test fault-cut-2 {one block: m2 and m3 fail the moments gate, by more than 15 % and 25 %; clean: none} -body {
    # Guards the moments gate against a cut Krylov space: m2 and m3 of the far sink fail by a wide
    # margin. Fails if either passes, a smaller miss is reported, or the clean deck fails.
    set g [::wovel::gate::moments $cut_rep]
    set e [dict create]
    foreach v [dict get $g violations] { dict set e [dict get $v kind] [expr {abs([dict get $v rel_err])}] }
    list [lrange [kinds $g] 0 1] [expr {[dict get $e m2] > 0.15}] [expr {[dict get $e m3] > 0.25}] \
        [kinds [::wovel::gate::moments $line_ok_rep]]
} -result {{{s1_A m2} {s1_A m3}} 1 1 {}}

test fault-cut-3 {one block: the far-sink fall slew fails in ngspice, both families, every transition; clean: passes} -constraints kit -body {
    # Guards gate 3 on the cut line: the far-sink fall slew is under the full net's in every
    # family and transition; the unpatched deck passes. Fails if one run misses the violation
    # or the clean deck has one.
    set jobs {}
    foreach fam {hd hdll} {
        foreach t [dict get $::wovel::config::sdc input_transitions] {
            foreach {m file} [list full [file join $cases line.sp] cut [file join $work line_cut.sp] \
                                  clean [file join $work line_ok.sp]] {
                lappend jobs [dict create family $fam net_file $file subckt line pins {drv_Y s1_A} \
                    transition $t settle 16 tag ${m}_${fam}_$t]
            }
        }
    }
    set res [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_cut]]
    set out {}
    foreach {full cut ok} $res {
        set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $cut sinks]]
        lappend out [expr {{s1_A fall slew under} in [lmap v [dict get $g violations] {
            list [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side]}]}] \
            [llength [dict get [::wovel::gate::delay {} [dict get $full sinks] [dict get $ok sinks]] violations]]
    }
    set out
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

test fault-kernel-1 {one block at the kernel: q = 3 on the 200-cell ladder moves the far end's m2 by > 5 %; clean: exact} -body {
    # Guards the patch at the kernel's level: the copy's reduced G and C of the ladder, their
    # moments taken by the product's kernel. Fails if the copy built more than one block, does
    # not keep q = 3, or leaves m2 within 5 %, or if the unpatched kernel's m2 misses by 1e-6.
    set ladder200 [ladder 200 1000.0 200e-15]
    lassign $ladder200 n rl cl ports
    set orig [lindex [::wovelkern::moments $n $rl $cl $ports 0 0 2] 1 2]
    set red [copy_kernel_reduce $copy_cut $ladder200 3 [file join $work kernel_cut.dict]]
    set cut [lindex [red_moments $red 2] 1 2]
    set clean [lindex [red_moments [::wovelkern::reduce $n $rl $cl $ports 3] 2] 1 2]
    list [dict get $red blocks] [dict get $red q] [expr {abs($cut - $orig) / abs($orig) > 0.05}] \
        [expr {abs($clean - $orig) / abs($orig) < 1e-6}]
} -result {1 3 1 1}

# --- order_cut_to_one_moment_on_long_mesh -----------------------------------------------------
lassign [copy_reduce $copy_cut [file join $cases mesh_long.sp] [file join $work mesh_long_cut.sp]] ml_rep
lassign [clean_reduce [file join $cases mesh_long.sp] [file join $work mesh_long_ok.sp]] ml_ok_rep

test fault-mesh-cut-1 {long mesh, one block while q = 4 is claimed: m2 and m3 fail at the far sink, m1 stays exact; clean: none} -body {
    # Guards the moments gate on the long mesh with one block: q and the claim stay, m1 exact,
    # m2 and m3 of the far sink fail. Fails if they pass or the unpatched deck fails.
    set g [::wovel::gate::moments $ml_rep]
    set e [dict create]
    foreach v [dict get $g violations] { dict set e [dict get $v kind] [expr {abs([dict get $v rel_err])}] }
    list [dict get $ml_rep q] [dict get $ml_rep claimed_moments] [lrange [kinds $g] 0 1] \
        [expr {[lindex [dict get [lindex [dict get $ml_rep sinks] 0] moments rel_err] 0] < 1e-9}] \
        [expr {[dict get $e m2] > 0.15}] [expr {[dict get $e m3] > 0.25}] [kinds [::wovel::gate::moments $ml_ok_rep]]
} -result {4 8 {{s1_A m2} {s1_A m3}} 1 1 1 {}}

test fault-mesh-cut-2 {long mesh, the cut deck is the sign-off's order-2 deck (why inv_2 cannot see the cut)} -body {
    # Guards the stated reason why inv_2 cannot see this cut: the cut deck's model is the sign-off's
    # order-2 deck line for line. Fails if the sign-off order or either deck changes.
    set ml_sp [::wovel::read_net [file join $cases mesh_long.sp]]
    set ok [::wovel::reduce_and_write $ml_sp -order [dict get $::wovel::signoff::cases mesh_long order] \
        -out [file join $work mesh_long_2.sp]]
    # Line 3 of each deck states its order and claim; everything after it is the model.
    set body {}
    foreach p [list [file join $work mesh_long_cut.sp] [file join $work mesh_long_2.sp]] {
        set f [open $p]; lappend body [lrange [split [read $f] \n] 3 end]; close $f
    }
    list [dict get $::wovel::signoff::cases mesh_long order] [expr {[lindex $body 0] eq [lindex $body 1]}]
} -result {2 1}

test fault-mesh-cut-3 {long mesh, one block: the far-sink slew fails in ngspice behind an ideal 0.05 ns ramp, both edges; clean: passes} -constraints kit -body {
    # Guards gate 3 behind an ideal ramp: the cut deck's far-sink slew is under on both edges by
    # more than 15 %; the unpatched deck passes. Fails on any other violation or a clean one.
    set jobs {}
    foreach {m file} [list full [file join $cases mesh_long.sp] cut [file join $work mesh_long_cut.sp] \
                          clean [file join $work mesh_long_ok.sp]] {
        # settle 3 ns: the net alone (Elmore 0.31 ns) is within 1 % of the rail by then.
        lappend jobs [dict create family hd net_file $file subckt mesh_long pins {drv_Y s1_A} driver ideal \
            transition 0.05 settle 3 tag ${m}_hd_0.05]
    }
    lassign [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $work bench_mesh_cut]] full cut ok
    set g [::wovel::gate::delay {} [dict get $full sinks] [dict get $cut sinks]]
    list [lsort [lmap v [dict get $g violations] {list [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side] \
        [expr {[dict get $v rel_err] < -0.15}]}]] \
        [llength [dict get [::wovel::gate::delay {} [dict get $full sinks] [dict get $ok sinks]] violations]]
} -result {{{s1_A fall slew under 1} {s1_A rise slew under 1}} 0}

cleanupTests
