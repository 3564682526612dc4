# The spine end to end: every sign-off gate on the project's test nets (tree, line and the
# issue-6 nets ladder, mesh, mesh_long, rlc_tree, coupled2, coupled3, each read as SPICE and as
# SPEF), both driver families, every SDC input transition. It fails if any gate has a value past
# its limit (except sta on the nets where the reference itself drops inductance or loop
# resistors: those are "unmet" and must each stand as a row of this run's UNMET rows,
# signoff-sample.rows, with the value this run measured), if a gate checked
# nothing or was skipped where it applies, if a bus's quiet far ends or the held pins are
# handled wrongly, if a chosen order is not the smallest that passes, or if a run failed (a
# failed ngspice or sta run raises an error and the test fails on it; no default value stands
# in).
package require tcltest
namespace import ::tcltest::*
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice sta}
set kit [testConstraint kit]
set root [file dirname [file dirname [file normalize [info script]]]]
set report [file join $root build spine-report.md]
set rlc_report [file join $root build rlc-report.md]
set drivers_report [file join $root build drivers-report.md]
set new_nets {ladder mesh mesh_long rlc_tree coupled2 coupled3}

if {$kit} {
    set t0 [clock milliseconds]
    set res [::wovel::signoff::run -grid sample -rundir [makeDirectory signoff_run] -report $report \
        -rlc_report $rlc_report -drivers_report $drivers_report -unmet [::wovel::unmet::run_dir]]
    puts "signoff: [format %.0f [expr {([clock milliseconds] - $t0) / 1e3}]] s wall, [dict get $res times]"
}

proc gates_named {res gate} {
    lmap g [dict get $res gates] { if {[lindex $g 0] ne $gate} continue; set g }
}

test signoff-1 {no gate has a value past its limit, but the unmet sta gates} -constraints kit -body {
    set out {}
    foreach g [dict get $res gates] {
        if {[dict exists [lindex $g 2] unmet]} continue
        foreach v [dict get [lindex $g 2] violations] { lappend out [::wovel::gate::describe $v] }
    }
    list [dict get $res failed] [join $out \n]
} -result {0 {}}

test signoff-2 {every gate ran on every case and family and checked values; the tree walk only where the net is an RC tree} -constraints kit -body {
    set seen {}
    set skipped {}
    foreach g [dict get $res gates] {
        lassign $g gate scope r
        if {[dict get $r checked] > 0} { lappend seen "$gate $scope" }
        if {[dict exists $r skipped]} { lappend skipped "$gate $scope" }
    }
    set want {}
    set want_skip {}
    foreach c [concat tree line $new_nets] {
        foreach f {spice spef} {
            foreach gate {moments elmore_vs_ngspice_ac reduced_elmore_vs_ngspice_ac passivity} { lappend want "$gate $c ($f)" }
            if {$c in {tree line ladder}} {
                lappend want "elmore_vs_tree_walk $c ($f)"
            } else {
                lappend want_skip "elmore_vs_tree_walk $c ($f)"
            }
        }
        foreach fam {hd hdll} {
            lappend want "reduced_vs_full $c $fam" "sta_wire_vs_spice $c $fam"
            if {$c in {rlc_tree coupled2 coupled3}} { lappend want "overshoot $c $fam" }
            if {$c in {coupled2 coupled3}} { lappend want "noise $c $fam" }
        }
    }
    list [lmap w $want { if {$w in $seen} continue; set w }] [expr {[lsort $skipped] eq [lsort $want_skip]}]
} -result {{} 1}

test signoff-2b {a skipped tree walk says why: a loop or an inductor, as the walk itself refused} -constraints kit -body {
    set out {}
    foreach g [gates_named $res elmore_vs_tree_walk] {
        lassign $g gate scope r
        if {![dict exists $r skipped]} continue
        lappend out [lindex $scope 0] [regexp {refused: (resistor loop through|inductor) } [dict get $r skipped]]
    }
    lsort -unique -stride 2 $out
} -result {coupled2 1 coupled3 1 mesh 1 mesh_long 1 rlc_tree 1}

test signoff-3 {the delay gate saw every switching sink, edge, kind, transition and both reduced variants} -constraints kit -body {
    set n 0
    set by [dict create]
    foreach g [gates_named $res reduced_vs_full] {
        foreach v [dict get [lindex $g 2] all] {
            if {[dict get $v cell] eq "inv_2"} { incr n } else { dict incr by [list [dict get $v family] [dict get $v cell] [dict get $v arc] [dict get $v net]] }
        }
    }
    # inv_2, switching sinks: tree 3, line 1, ladder 1, mesh 3, mesh_long 1, rlc_tree 3,
    # coupled2 1, coupled3 1; x 2 edges x 2 kinds x 3 transitions x 2 variants x 2 families.
    # Each sample arc: its net's switching sinks x 2 edges x 2 kinds x 2 variants (one transition).
    set sinks {tree 3 line 1 ladder 1 mesh 3 mesh_long 1 rlc_tree 3 coupled2 1 coupled3 1}
    set bad {}
    foreach e $::wovel::signoff::sample {
        lassign $e fam cell pin side net t
        set k [list $fam $cell [::wovel::arcs::arc_id [dict create pin $pin side $side]] $net]
        set got [expr {[dict exists $by $k] ? [dict get $by $k] : 0}]
        if {$got != [dict get $sinks $net] * 8} { lappend bad "$k: $got" }
    }
    list $n [expr {(3 + 1 + 1 + 3 + 1 + 3 + 1 + 1) * 2 * 2 * 3 * 2 * 2}] [dict size $by] $bad
} -result {672 672 20 {}}

test signoff-4 {every written deck has fewer nodes and fewer elements than its net; tree and line 10x fewer nodes} -constraints kit -body {
    set out {}
    dict for {name r} [dict get $res info] {
        foreach fmt {spice spef} {
            set rep [dict get $r report $fmt]
            set sz [dict get $rep sizes]
            set ok [expr {[dict get $rep status] eq "reduced" && [dict get $sz output_nodes] < [dict get $sz input_nodes]
                && [dict get $sz output_elements] < [dict get $sz input_elements]}]
            if {$name in {tree line}} { set ok [expr {$ok && [dict get $rep reduced_size] * 10 < [dict get $r spicenet nnodes]}] }
            if {!$ok} { lappend out "$name $fmt $sz" }
        }
    }
    set out
} -result {}

test signoff-5 {buses: moments at every sink but the held near ends; noise at every quiet far end, both edges} -constraints kit -body {
    set out {}
    foreach g [gates_named $res moments] {
        lassign $g gate scope r
        if {[lindex $scope 0] ni {coupled2 coupled3}} continue
        lappend out $scope [lsort -unique [lmap v [dict get $r all] {dict get $v sink}]]
    }
    foreach name {coupled2 coupled3} {
        lappend out $name [dict get $res info $name held spice] [dict get $res info $name quiet_sinks spice]
    }
    set ns {}
    foreach g [gates_named $res noise] {
        foreach v [dict get [lindex $g 2] all] {
            if {[dict get $v cell] ne "inv_2"} continue
            lappend ns [list [dict get $v net] [dict get $v sink] [dict get $v edge]]
        }
    }
    # inv_2: 2 families x 3 transitions x 2 reduced variants per sink and edge
    lappend out [llength $ns] [lsort -unique $ns]
} -result {{coupled2 (spice)} {s1_A s2_A} {coupled2 (spef)} {s1:A s2:A} {coupled3 (spice)} {s1_A s2_A s3_A} {coupled3 (spef)} {s1:A s2:A s3:A} coupled2 drv2_Y s2_A coupled3 {drv2_Y drv3_Y} {s2_A s3_A} 72 {{coupled2 s2_A fall} {coupled2 s2_A rise} {coupled3 s2_A fall} {coupled3 s2_A rise} {coupled3 s3_A fall} {coupled3 s3_A rise}}}

test signoff-6 {the noise the gate compares is there: the quiet line next to the driven one sees more than 10 mV} -constraints kit -body {
    set peak [dict create]
    foreach g [gates_named $res noise] {
        foreach v [dict get [lindex $g 2] all] {
            set k "[dict get $v net] [dict get $v sink]"
            if {![dict exists $peak $k] || [dict get $v ref] > [dict get $peak $k]} { dict set peak $k [dict get $v ref] }
        }
    }
    list [expr {[dict get $peak "coupled2 s2_A"] > 0.010}] [expr {[dict get $peak "coupled3 s2_A"] > 0.010}] \
        [expr {[dict get $peak "coupled3 s3_A"] < [dict get $peak "coupled3 s2_A"]}]
} -result {1 1 1}

# Each UNMET row's value is the worst of this run's values for its net (issue 6: over families,
# drivers and transitions) or its net, family and cell (issue 7), found here from `res gates`
# without the sign-off's own collect: the largest used/allowed. The row must print one of the
# items at that largest margin (items equal to it within 1e-9 relative, so that a tie decided by
# rounding is not judged) in the row's own format; a row giving a lesser value (the least, the
# first transition's) fails, as does a wrong count of values out.
proc unmet_values {res} {
    set by [dict create]
    foreach g [dict get $res gates] {
        lassign $g gate scope r
        if {$gate ne "sta_wire_vs_spice" || ![dict exists $r unmet]} continue
        set issue7 [string match "sta with*" [dict get $r unmet]]
        set key [expr {$issue7 ? [list 7 {*}$scope] : [list 6 [lindex $scope 0]]}]
        dict lappend by $key {*}[dict get $r all]
    }
    set out [dict create]
    dict for {key items} $by {
        set top [tcl::mathfunc::max {*}[lmap it $items {dict get $it margin}]]
        set nout [llength [lmap it $items { expr {[dict get $it pass] ? [continue] : 1} }]]
        set texts {}
        foreach it $items {
            if {[dict get $it margin] < $top * (1 - 1e-9)} continue
            lappend texts [format "%+.4g %%: sta %.4g ps, ngspice %.4g ps (%s %s, %s %s, %s ns); %d of %d values out" \
                [expr {100 * [dict get $it rel_err]}] [expr {1e12 * [dict get $it value]}] [expr {1e12 * [dict get $it ref]}] \
                [dict get $it sink] [dict get $it edge] [dict get $it family] [dict get $it cell] [dict get $it transition] \
                $nout [llength $items]]
        }
        dict set out $key [lsort -unique $texts]
    }
    return $out
}

test signoff-7 {unmet: only sta; in the sample only on nets with inductors or loops; each a row this run wrote, with its worst value} -constraints kit -body {
    set unmet {}
    foreach g [dict get $res gates] {
        lassign $g gate scope r
        if {[dict exists $r unmet]} { lappend unmet [list $gate [lindex $scope 0] [dict get $r unmet]] }
    }
    set unmet [lsort -unique $unmet]
    # The rows file this run wrote (the source of UNMET.md's sample section).
    set text [join [lindex [::wovel::unmet::read_rows [file join [::wovel::unmet::run_dir] signoff-sample.rows]] 1] \n]
    set worst [unmet_values $res]
    set missing {}
    set wrong {}
    foreach u $unmet {
        lassign $u gate net why
        if {[string match "sta with*" $why]} continue
        if {![regexp -line "^\\| sta wire delay vs ngspice on $net \\(\[^|\]*\\) \\| 6 \\| (\[^|\]*) \\|" $text -> got]} { lappend missing $net; continue }
        if {$got ni [dict get $worst [list 6 $net]]} { lappend wrong "$net: row '$got', worst [join [dict get $worst [list 6 $net]] { or }]" }
    }
    # Behind the other cells (issue 7) every unmet scope names its cell and family in its row.
    foreach g [dict get $res gates] {
        lassign $g gate scope r
        if {![dict exists $r unmet] || [llength $scope] < 3 || ![string match "sta with*" [dict get $r unmet]]} continue
        lassign $scope net fam cell
        if {![regexp -line "^\\| sta wire delay vs ngspice on $net behind $fam $cell \\(\[^|\]*\\) \\| 7 \\| (\[^|\]*) \\|" $text -> got]} { lappend missing "$net $fam $cell"; continue }
        if {$got ni [dict get $worst [list 7 {*}$scope]]} { lappend wrong "$scope: row '$got', worst [join [dict get $worst [list 7 {*}$scope]] { or }]" }
    }
    list $unmet $missing [lsort -unique $wrong]
} -result {{{sta_wire_vs_spice coupled2 {sta drops inductance}} {sta_wire_vs_spice coupled3 {sta drops inductance}} {sta_wire_vs_spice mesh {sta drops loop resistors}} {sta_wire_vs_spice mesh_long {sta drops loop resistors}} {sta_wire_vs_spice rlc_tree {sta drops inductance}}} {} {}}

# The orders in ::wovel::signoff::cases are the smallest that pass: every issue-6 net but the
# ladder is at q = 1 (nothing smaller exists); the ladder's q = 1 deck must fail gate 3. The full
# runs of the sign-off are the reference; only the smaller decks are simulated here.
test signoff-8 {the chosen orders are the smallest: q = 1, or the deck one block smaller fails gate 3} -constraints kit -body {
    set out {}
    set jobs {}
    foreach name $new_nets {
        set rep [dict get $res info $name report spice]
        set q [dict get $rep q]
        if {$q == 1} { lappend out $name q1; continue }
        set m [llength [dict get $rep ports]]
        set net [::wovel::read_net [file join [::wovel::signoff::case_dir] $name.sp]]
        set deck [file join [makeDirectory smaller] ${name}_[expr {($q - 1) * $m}].sp]
        ::wovel::free_net [dict get [::wovel::reduce_and_write $net -order [expr {($q - 1) * $m}] -out $deck] back]
        foreach fam {hd hdll} {
            foreach t [dict get $::wovel::config::sdc input_transitions] {
                lappend jobs [dict create family $fam net_file $deck subckt $name pins [dict get $net pins] \
                    transition $t settle [dict get $::wovel::signoff::cases $name settle] tag ${name}|$fam|$t]
            }
        }
        ::wovel::free_net $net
    }
    set bad [dict create]
    foreach r [::wovel::bench::run_stages $jobs -rundir [makeDirectory smaller_bench]] {
        lassign [split [dict get $r tag] |] name fam t
        set full [dict get $res bench ${name}_full_${fam}_inv_2_A_$t]
        dict lappend bad $name {*}[dict get [::wovel::gate::delay {} [dict get $full sinks] [dict get $r sinks]] violations]
    }
    dict for {name v} $bad { lappend out $name [expr {[llength $v] > 0}] }
    set out
} -result {mesh q1 mesh_long q1 rlc_tree q1 coupled2 q1 coupled3 q1 ladder 1}

test signoff-9 {the rlc report names every issue-6 net with its sizes and a row of every gate per family} -constraints kit -body {
    set f [open $rlc_report]; set text [read $f]; close $f
    set out {}
    foreach name $new_nets {
        foreach fmt {spice spef} { if {![regexp -line "^\\| $name \\| $fmt \\| \\d+ / \\d+ \\| \\d+ / \\d+ \\|" $text]} { lappend out "$name $fmt sizes" } }
        foreach fam {hd hdll} {
            # net, family and the eight gate columns, none empty
            if {![regexp -line "^\\| $name \\| ${fam}( \\| \[^|\]+){8} \\|$" $text]} { lappend out "$name $fam row" }
        }
    }
    set out
} -result {}


# The CI sample of the driver grid (reports/drivers.md says which): it must touch every cell in
# both libraries, both arc senses, both senses of each non-unate pin, every net family and every
# transition, with both output edges measured in each deck. A sample entry dropped or narrowed
# (say to positive arcs only) fails here.
test signoff-10 {the sample touches every cell in both libraries, every sense, every non-unate pin both ways, every net and transition, both edges} -constraints kit -body {
    set cells {}; set senses {}; set nonunate {}; set nets {}; set trans {}; set edges {}
    foreach e [dict get $res entries] {
        if {[dict get $e cell] eq "inv_2"} continue
        set a [dict get $e arc]
        lappend cells "[dict get $e family] [dict get $e cell]"
        lappend senses [dict get $a sense]
        if {[dict get $a pin_sense] eq "non_unate"} { lappend nonunate "[dict get $e family] [dict get $e cell] [dict get $a sense]" }
        lappend nets {*}[dict get $e nets]
        lappend trans {*}[dict get $e transitions]
    }
    foreach g [gates_named $res reduced_vs_full] {
        foreach v [dict get [lindex $g 2] all] { if {[dict get $v cell] ne "inv_2"} { lappend edges [dict get $v edge] } }
    }
    set want {}
    foreach f {hd hdll} { foreach c [::wovel::signoff::grid_cells] { if {$c ne "inv_2"} { lappend want "$f $c" } } }
    list [expr {[lsort -unique $cells] eq [lsort $want]}] [lsort -unique $senses] \
        [lsort -unique [lmap x $nonunate {lindex $x 2}]] [llength [lsort -unique [lmap x $nonunate {lrange $x 1 1}]]] \
        [expr {[lsort -unique $nets] eq [lsort [dict keys $::wovel::signoff::cases]]}] [lsort -unique $trans] [lsort -unique $edges]
} -result {1 {negative_unate positive_unate} {negative_unate positive_unate} 2 1 {0.05 0.2 0.8} {fall rise}}

# The drivers report carries the pair check, each cell's function and arcs as found (and that
# they agree with both shipped libraries), a row per cell and family of the grid's worst values,
# the histograms per family, the run's counts and the settle table with this run's slews and
# factors. A missing section or cell, or a settle row that is not this run's, fails.
test signoff-11 {drivers.md: functions and arcs of the nine cells agree, a grid row per cell and family, histograms, counts} -constraints kit -body {
    set f [open $drivers_report]; set text [read $f]; close $f
    set out {}
    foreach c [::wovel::signoff::grid_cells] {
        if {![regexp -line "^\\| $c \\| liberty / netlist / lef \\| liberty / netlist / lef \\| \[^|\]+ \\| pair complete, directions agree \\|$" $text]} { lappend out "$c pair row" }
        if {![regexp -line "^\\| $c \\| `\[^`\]+` \\| \[^|\]+ \\| agree \\|$" $text]} { lappend out "$c function row" }
        foreach fam {hd hdll} {
            # The sta column is n/a where the sample runs the cell on no RC tree (sta no reference).
            if {![regexp -line "^\\| $c \\| $fam \\| \\d+ \\| \\d+ \\| \[-+\]\[^|\]+ \\| \[-+\]\[^|\]+ \\| (\[-+\]\[^|\]+|n/a \\(no RC tree in this grid\\)) \\|$" $text]} { lappend out "$c $fam grid row" }
        }
    }
    foreach fam {hd hdll} {
        foreach gate {reduced_vs_full sta_wire_vs_spice} {
            if {![regexp "$gate, $fam \\(all cells, \[^)\]+\\): \\|relative error\\| histogram" $text]} { lappend out "$gate $fam histogram" }
        }
    }
    if {![regexp {Run: \d+ arcs, \d+ ngspice decks \(\d+ found done in the run folder\), \d+ s ngspice CPU} $text]} { lappend out counts }
    # The settle table: per family and cell, this run's slowest slews and factors (res calib),
    # as a range from the least to the largest where the cell has several arcs.
    set sl [dict create]
    set fs [dict create]
    dict for {key f} [dict get $res calib factors] {
        lassign $key fam c
        dict lappend sl [list $fam $c] [format %.3f [expr {1e9 * [dict get $res calib slews $key]}]]
        dict lappend fs [list $fam $c] [format %.2f $f]
    }
    dict for {k v} $sl {
        set cols [list {*}$k [llength $v]]
        foreach x [list $v [dict get $fs $k]] {
            set lo [lindex [lsort -real $x] 0]
            set hi [lindex [lsort -real $x] end]
            if {$lo eq $hi} { lappend cols $lo } else { lappend cols "$lo - $hi" }
        }
        if {[string first "| [join $cols { | }] |" $text] < 0} { lappend out "settle row [join $cols { | }]" }
    }
    set out
} -result {}

cleanupTests
