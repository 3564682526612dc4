# The sign-off's wiring: which run and which reference each gate of ::wovel::signoff::run compares
# (reduced_vs_full, overshoot, noise, elmore_vs_ngspice_ac, reduced_elmore_vs_ngspice_ac,
# elmore_vs_tree_walk, sta_wire_vs_spice). The gate functions alone are tested in gates.test;
# here planted input faults go through signoff::run itself (grid inv_2, both families, every
# transition): edited copies of the test nets, one format edited and the other not, in the
# tests/cases of an unpatched scratch copy of the project. Each planted case must fail exactly the
# gates, sinks, edges, kinds and sides its edit touches, the gates it is sized for just past their
# limit, and the unedited nets must pass. It fails if a gate compares a run or a reference with
# itself or with the wrong one (the reduced deck's run replaced by the full net's, gate 1's AC
# reference by the report's own Elmore, the AC of the written deck by that of the input), if a
# planted fault is missed or found at another sink, or if an unedited net fails. The two code
# faults of that kind (tests/patches/signoff_*.patch) are applied to the same copy: each must
# make the planted cases that show it fail their check, as the unpatched product passes it.
# Moments and the tree walk compare two values of the same net, which no input edit can set
# apart; they are checked here to pass on the edited nets (the walk on the net that was reduced).
package require tcltest
namespace import ::tcltest::*
package require wovel

set here [file dirname [file normalize [info script]]]
source [file join $here patched.tcl]
source [file join $here needs.tcl]
::needs::gate kit {hd hdll ngspice sta}
set kit [testConstraint kit]
set cases [file join $here cases]

# The planted cases: the test net each starts from, its row of the case table, and per format the
# whole lines replaced (an edit whose line is not there exactly once is an error, so that a
# regenerated test net cannot leave a case unplanted). nok: the SPICE copy without its K lines;
# the SPEF copy has no K, and with K in the SPICE copy the sign-off compares the SPEF model with
# the SPEF net itself (full_spef), where no edit of one format could show. Sizes measured with
# this file's run, at the worst family and transition:
#   tree_delay   +13 kohm in the last resistor before s1 (SPEF): the SPEF model's s1 falls 41 ps
#                late (allowed 26 ps of 520 ps); +14 kohm before s3 (SPICE copy): the SPEF model's
#                s3 falls 44 ps early against the full run (allowed 34 ps); fall slews +47 ps and
#                -54 ps (allowed 37 and 41 ps). sta on the SPEF against the full run, and the
#                SPEF's Elmore against AC on the SPICE copy, miss there too.
#   tree_elmore  the via into s1's branch (SPEF) 15 -> 74 ohm: s1's Elmore +0.75 ps of 62.2 ps;
#                +20 ohm at the root of s3's branch (SPICE copy): the SPEF's Elmore at s3 2.0 ps
#                short of 170.6 ps in AC. Gate 3 passes (worst 0.07 of the allowed).
#   bus_a        0.35 uH in line 1's last section (SPEF): the SPEF model's s1 overshoots by
#                12.9 mV at the fall (the full run: 0); +28 fF coupling between the far ends
#                (SPICE copy): the full run's noise at s2 is 122.7 mV, the SPEF model's 109.1 mV.
#                Both edits also move s1's delay and slew and the Elmore of s1 and s2 (L by the
#                ringing, the coupling as load: 2x their limits and more).
#   bus_b        the same two edits, formats swapped: each gate fails on the other side.
set planted {
    tree {net tree opts {order 8 settle 10} sp {} spef {}}
    tree_delay {net tree opts {order 8 settle 10}
        sp {{R252 n249 s3_A 10.35714286} {R252 n249 s3_A 14010.35714286}}
        spef {{46 *1:45 *3:A 10.35714286} {46 *1:45 *3:A 13010.35714286}}}
    tree_elmore {net tree opts {order 8 settle 10}
        sp {{R133 n71 n131 10.35714286} {R133 n71 n131 30.35714286}}
        spef {{31 *1:30 *1:31 15} {31 *1:30 *1:31 74}}}
    bus {net coupled2 nok 1 opts {order 4 settle 15 method sct driver drv:Y} sp {} spef {}}
    bus_a {net coupled2 nok 1 opts {order 4 settle 15 method sct driver drv:Y}
        sp {{C303 s1_A s2_A 0.5813487188f} {C303 s1_A s2_A 28.5813487188f}}
        spef {{100 *1:199 *4:A 0.00000000002243149605} {100 *1:199 *4:A 0.00000035}}}
    bus_b {net coupled2 nok 1 opts {order 4 settle 15 method sct driver drv:Y}
        sp {{L100 n199 s1_A 22.43149605p} {L100 n199 s1_A 0.35u}}
        spef {{303 *4:A *5:A 0.5813487188} {303 *4:A *5:A 28.5813487188}}}
}

# TEXT with each whole line OLD of PAIRS replaced by NEW.
proc edit_lines {text pairs what} {
    set lines [split $text \n]
    foreach {old new} $pairs {
        set at [lsearch -all -exact $lines $old]
        if {[llength $at] != 1} { error "$what: line \"$old\" found [llength $at] times, expected once" }
        set lines [lreplace $lines $at $at $new]
    }
    return [join $lines \n]
}

# Write the planted cases into DEST/tests/cases (DEST a scratch copy of the project).
proc plant {dest} {
    set dir [file join $dest tests cases]
    file mkdir $dir
    dict for {name c} $::planted {
        set sp [::wovel::read_file [file join $::cases [dict get $c net].sp]]
        if {[dict exists $c nok]} { set sp [join [lsearch -all -inline -not -regexp [split $sp \n] {^K}] \n] }
        ::wovel::write_file [file join $dir $name.sp] [edit_lines $sp [dict get $c sp] $name.sp]
        set spef [::wovel::read_file [file join $::cases [dict get $c net].spef]]
        ::wovel::write_file [file join $dir $name.spef] [edit_lines $spef [dict get $c spef] $name.spef]
    }
}

# The sign-off of the planted cases in the copy DEST: {root gates times} as the child saw them.
# Every copy is made at the same path and runs in the same folder, so that a patched copy finds
# the decks the unpatched one simulated (the runner reuses a deck of the same text).
proc signoff_in {dest} {
    plant $dest
    set opts [list -grid inv_2 -workers [::wovel::pool::default_workers] -rundir $::rundir \
        -cases [dict map {name c} $::planted {dict get $c opts}]]
    return [::patched::run $dest [string cat "set opts [list $opts]\n" {
        set res [::wovel::signoff::run {*}$opts]
        puts [list $::wovel::root [dict get $res gates] [dict get $res times]]
    }]]
}

# Every value past its limit in CASE's gates, as {gate variant sink edge kind side}: variant is
# the reduced model of a transistor-level gate, the format of a gate 1 or 2, else "-". Gates the
# sign-off marks unmet (sta where it drops the inductors) are left out, as its verdict leaves them.
proc violated {gates case} {
    set out {}
    foreach g $gates {
        lassign $g gate scope r
        if {[lindex $scope 0] ne $case || [dict exists $r unmet]} continue
        foreach v [dict get $r violations] {
            set variant [expr {[dict exists $v model] ? [dict get $v model] : [string trim [lindex $scope 1] ()]}]
            if {$variant in {hd hdll}} { set variant - }
            lappend out [list $gate $variant [dict get $v sink] [dict get $v edge] [dict get $v kind] [dict get $v side]]
        }
    }
    return [lsort -unique $out]
}

# The largest used/allowed of CASE's values in GATE per sink and kind: {{sink kind} margin ...}.
proc worst {gates case gate} {
    set w [dict create]
    foreach g $gates {
        lassign $g name scope r
        if {$name ne $gate || [lindex $scope 0] ne $case} continue
        foreach v [dict get $r all] {
            set k [list [dict get $v sink] [dict get $v kind]]
            if {![dict exists $w $k] || [dict get $v margin] > [dict get $w $k]} { dict set w $k [dict get $v margin] }
        }
    }
    return [lsort -stride 2 [dict map {k m} $w {format %.2f $m}]]
}

# What each planted case must fail: {gate variant sink edge kind side}, and the gates sized to
# fail just past their limit (worst value over 1 and at most 2 times what is allowed).
set expect {
    tree {}
    tree_delay {
        {elmore_vs_ngspice_ac spef s1:A - elmore over}
        {elmore_vs_ngspice_ac spef s3:A - elmore under}
        {reduced_vs_full reduced_spef s1_A fall delay over}
        {reduced_vs_full reduced_spef s1_A fall slew over}
        {reduced_vs_full reduced_spef s3_A fall delay under}
        {reduced_vs_full reduced_spef s3_A fall slew under}
        {sta_wire_vs_spice - s1_A fall wire_delay over}
        {sta_wire_vs_spice - s1_A rise wire_delay over}
        {sta_wire_vs_spice - s3_A fall wire_delay under}
        {sta_wire_vs_spice - s3_A rise wire_delay under}
    }
    tree_elmore {
        {elmore_vs_ngspice_ac spef s1:A - elmore over}
        {elmore_vs_ngspice_ac spef s3:A - elmore under}
    }
    bus {}
    bus_a {
        {elmore_vs_ngspice_ac spef s1:A - elmore under}
        {elmore_vs_ngspice_ac spef s2:A - elmore over}
        {noise reduced_spef s2_A fall noise under}
        {overshoot reduced_spef s1_A fall overshoot over}
        {reduced_vs_full reduced_spef s1_A fall delay under}
        {reduced_vs_full reduced_spef s1_A fall slew under}
        {reduced_vs_full reduced_spef s1_A rise delay under}
        {reduced_vs_full reduced_spef s1_A rise slew under}
    }
    bus_b {
        {elmore_vs_ngspice_ac spef s1:A - elmore over}
        {elmore_vs_ngspice_ac spef s2:A - elmore under}
        {noise reduced_spef s2_A fall noise over}
        {overshoot reduced_spef s1_A fall overshoot under}
        {reduced_vs_full reduced_spef s1_A fall delay over}
        {reduced_vs_full reduced_spef s1_A fall slew over}
        {reduced_vs_full reduced_spef s1_A rise delay over}
        {reduced_vs_full reduced_spef s1_A rise slew over}
    }
}
set just_past {
    tree_delay reduced_vs_full
    tree_elmore elmore_vs_ngspice_ac
    bus_a {overshoot noise}
    bus_b {overshoot noise}
}

# "" when CASE's violations in GATES are the expected ones and the sized gates are just past;
# else what differs.
proc check {gates case} {
    set got [violated $gates $case]
    set want [lsort [dict get $::expect $case]]
    set out {}
    if {$got ne $want} { lappend out "violations [list $got], expected [list $want]" }
    if {[dict exists $::just_past $case]} {
        foreach gate [dict get $::just_past $case] {
            foreach {k m} [worst $gates $case $gate] {
                if {[list $gate {*}$k] in [lmap v $got {list [lindex $v 0] [lindex $v 2] [lindex $v 4]}] && !($m > 1.0 && $m <= 2.0)} {
                    lappend out "$gate $k: worst $m of the allowed, not just past"
                }
            }
        }
    }
    return $out
}

if {$kit} {
    set rundir [makeDirectory wiring_run]
    set dest [file join [makeDirectory wiring_copy] project]
    set t0 [clock milliseconds]
    lassign [signoff_in [::patched::project $dest]] root gates times
    puts "wiring: [format %.0f [expr {([clock milliseconds] - $t0) / 1e3}]] s wall, $times"
    foreach case [dict keys $planted] {
        foreach gate {reduced_vs_full overshoot noise elmore_vs_ngspice_ac sta_wire_vs_spice} {
            puts "wiring: $case $gate worst/allowed [worst $gates $case $gate]"
        }
    }
}

# The planted cases that fail their check in the copy patched with PATCH: {root-is-copy cases}.
proc caught_by {patch} {
    set t0 [clock milliseconds]
    lassign [signoff_in [::patched::copy $patch $::dest]] root gates times
    puts "wiring: $patch [format %.0f [expr {([clock milliseconds] - $t0) / 1e3}]] s wall, $times"
    list [expr {$root eq [file normalize $::dest]}] \
        [lmap case [dict keys $::planted] {expr {[llength [check $gates $case]] ? $case : [continue]}}]
}

test wiring-1 {the child ran the copy's code on every planted case} -constraints kit -body {
    # Guards that the product ran in the copy (its case folder is where the planted nets are) on
    # all six cases. Fails if the child loaded another copy of the package or a case is missing.
    list [expr {$root eq [file normalize $dest]}] \
        [expr {[lsort -unique [lmap g $gates {lindex $g 1 0}]] eq [lsort [dict keys $planted]]}]
} -result {1 1}

test wiring-2 {the unedited nets pass every gate} -constraints kit -body {
    # Guards the clean baseline: the same run on the unedited tree and bus. Fails on any value
    # past its limit there (sta on the bus is unmet, as in the sign-off, and left out).
    list [violated $gates tree] [violated $gates bus]
} -result {{} {}}

test wiring-3 {tree_delay: gate 3 fails on the SPEF model only, s1 late and s3 early, fall delay and slew, just past; sta and the AC Elmore at the same sinks} -constraints kit -body {
    # Guards which runs gate 3 compares: the SPEF model's run against the SPICE copy's full run,
    # per sink and edge. Fails if the planted delays are missed (a run compared with itself or
    # with its own net), found on another sink, model or side, or not just past the limit.
    check $gates tree_delay
} -result {}

test wiring-4 {tree_elmore: the AC Elmore gate fails on the SPEF copy only, s1 over and s3 under, just past; nothing else} -constraints kit -body {
    # Guards gate 1's references: the SPEF copy's Elmore against ngspice AC on the SPICE copy,
    # the written deck's against AC on that deck, the tree walk on the net reduced. Fails if the
    # 1.2 % is missed, found elsewhere, or another gate fails.
    check $gates tree_elmore
} -result {}

test wiring-5 {bus_a and bus_b: overshoot at s1 and noise at s2 on the SPEF model, each side, just past} -constraints kit -body {
    # Guards which runs the overshoot and noise gates compare. Fails if the planted ringing or
    # noise is missed, found on another sink, edge or side, or not just past the limit.
    list [check $gates bus_a] [check $gates bus_b]
} -result {{} {}}

test wiring-6 {the reduced model's run replaced by the full net's (a patched copy): the planted gate 3, overshoot and noise faults are missed, and the checks say so} -constraints kit -body {
    # Guards that the checks above catch the wiring fault of the sign-off that CI once let
    # through. Fails if a planted case that shows it still passes its check in the patched copy.
    caught_by signoff_reduced_run_is_reference
} -result {1 {tree_delay bus_a bus_b}}

test wiring-7 {gate 1's AC reference replaced by the report's own Elmore (a patched copy): the planted Elmore faults are missed, and the checks say so} -constraints kit -body {
    # Guards the same for gate 1: the AC reference swapped for the report's own Elmore. Fails if
    # a planted case that shows it still passes its check in the patched copy.
    caught_by signoff_ac_reference_is_own_elmore
} -result {1 {tree_delay tree_elmore bus_a bus_b}}

cleanupTests
