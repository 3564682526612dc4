# Guards checks 1 and 5 of issue 8 (tcl/wovel/paths.tcl, sta/paths.tcl, decks/path.sp.tmpl):
# the design tests/cases/design/adder8.v mapped by Yosys/ABC onto the nine cells of a Liberty
# library only, timed by sta under the project's SDC with no warning, and its three worst paths
# simulated at transistor level in ngspice (side inputs sensitising the arc sta timed, every
# other load on a path net a real kit cell), each path delay within 10 % of sta's.
# It fails when the mapping uses a cell outside the nine or leaves a constant on a cell input,
# when a Yosys or sta warning passes unnoticed (planted: an undriven wire, an SDC naming a port
# that does not exist), when the gate passes a value just past 10 % on either side, when a path
# of a library written by `characterize` (hd, -grid 5) misses 10 %, or when a planted fault (a
# side input at its non-sensitising value; the output port load 10x in the deck only) does not
# fail the gate on that path. Each planted fault is a patch (tests/patches/
# paths_side_not_sensitising.patch, paths_load_x10.patch) applied to a scratch copy of the
# project (tests/patched.tcl), whose paths::simulate runs in a child tclsh on the same path.
# Against the kit's shipped Liberty the flow runs end to end and the numbers are printed (its
# tables are not made from these netlists: they are not gated).
# Kit tests need $PDK_ROOT, ngspice, sta and yosys on PATH; without them the file
# fails each of them naming what is missing (constraint kit, tests/needs.tcl).
# Run: tclsh tests/all.tcl paths  (about 2 min on 3 workers: the hd characterisation at -grid 5
# is 275 decks, about 240 s of ngspice CPU; the path runs about 20 s CPU)

package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[lsearch -exact $auto_path [file join $::root tcl]] < 0} {
    lappend auto_path [file join $::root tcl]
}
package require wovel
source [file join $::here patched.tcl]

source [file join $::here needs.tcl]
::needs::gate kit {hd hdll ngspice sta yosys}

set ::work [file join [pwd] paths_work]
file mkdir $::work
cd $::work
set ::workers [expr {min(3, [::wovel::pool::default_workers])}]
set ::design [file join $::here cases design]
set ::nine_full [lmap c $::wovel::arcs::cells {::wovel::bench::cell_name hd $c}]
# Cells of a mapping's count dict that are not among the nine.
proc outside {counts} {
    set o {}
    foreach c [dict keys $counts] { if {$c ni $::nine_full} { lappend o $c } }
    return $o
}
# The nine-cell subset of the shipped hd Liberty, for the mapping tests.
if {[testConstraint kit]} {
    set ::shipped_lib [::wovel::config::pdk_path [dict get $::wovel::config::library hd liberty]]
    set ::nine_shipped [::wovel::paths::subset_liberty $::shipped_lib [file join $::work nine_shipped.lib] $::nine_full]
}

# ---------------------------------------------------------------------------------------------
# The gate (synthetic values)

test paths-gate.1 {the 10 % gate: values just inside pass, just past fail, on each side} -body {
    # Guards ::wovel::paths::gate against the config's timed_path limit. Fails if a value 0.01 %
    # past 10 % (slower or faster) passes or one 0.01 % inside fails.
    set sta 2.0
    set out {}
    foreach f {1.0999 1.1001 0.9001 0.8999 1.0} {
        set g [::wovel::paths::gate $sta [expr {$sta * $f}]]
        lappend out $f [dict get $g verdict] [format %.4f [dict get $g error]]
    }
    list [expr {$::wovel::paths::limit * 1.0}] $out
} -result {0.1 {1.0999 pass 0.0999 1.1001 fail 0.1001 0.9001 pass -0.0999 0.8999 fail -0.1001 1.0 pass 0.0000}}

test paths-gate.2 {a path that did not propagate fails; a non-positive sta delay is an error} -body {
    # Guards the empty ngspice value (no edge reached the port): it must be a fail, never a
    # default number; a zero sta delay cannot be gated.
    set g [::wovel::paths::gate 2.0 ""]
    list [dict get $g verdict] [dict get $g error] [catch {::wovel::paths::gate 0 1.0} m] $m
} -result {fail {} 1 {sta delay must be a positive number, got "0"}}

# ---------------------------------------------------------------------------------------------
# Liberty subset and mapping (check 1)

test paths-lib.1 {the nine-cell subset of the shipped hd Liberty holds exactly the nine cells} -constraints kit -body {
    # Guards subset_liberty (brace matching over the 13 MB file). Fails if a cell group is cut
    # short (the reader then fails or loses pins) or another cell slips in.
    set src $::shipped_lib
    set dst $::nine_shipped
    set cells [::wovel::liberty::read_cells $dst $::nine_full]
    set groups [regexp -all -line {^\s*cell\s*\(} [::wovel::read_file $dst]]
    set pins [lmap c $::nine_full {llength [dict keys [dict get $cells $c pins]]}]
    list $groups [lsort [dict keys $cells]] $pins \
        [catch {::wovel::paths::subset_liberty $src [file join $::work x.lib] {sky130_fd_sc_hd__nosuch_1}} m] \
        [expr {$m eq "$src lacks cell(s): sky130_fd_sc_hd__nosuch_1"}]
} -result [list 9 [lsort $::nine_full] {2 2 4 4 3 4 2 3 3} 1 1]

test paths-map.1 {constants: folded into outputs and listed, never left on a cell input} -constraints kit -body {
    # Guards map on tests/cases/design/constdemo.v: z = 0 and w = a[0] | 1 become constant
    # outputs. Fails if they are not listed or a cell outside the nine appears.
    set m [::wovel::paths::map $::nine_shipped hd [file join $::work constmap] \
               -design [file join $::design constdemo.v] -top constdemo]
    list [dict get $m constants] [outside [dict get $m cells]]
} -result {{{w = 1'b1} {z = 1'b0}} {}}

test paths-map.2 {a Yosys warning fails the mapping, naming it} -constraints kit -body {
    # Guards the no-warning gate: tests/cases/design/undriven.v reads a wire nothing drives.
    # Fails if the mapping goes through or the message does not name the wire.
    catch {::wovel::paths::map $::nine_shipped hd [file join $::work undriven] \
               -design [file join $::design undriven.v] -top undriven} m opts
    list [dict get $opts -errorcode] [expr {[string first {Warning: Wire undriven.\u is used but has no driver} $m] >= 0}]
} -result {{WOVEL PATHS YOSYS} 1}

# ---------------------------------------------------------------------------------------------
# The whole flow on the shipped Liberty (reported, not gated)

if {[testConstraint kit]} {
    if {[catch {::wovel::paths::run $::shipped_lib hd -rundir [file join $::work shipped] \
                    -workers $::workers -transitions 0.2} ::shipped]} {
        set ::shipped_err $::shipped
        set ::shipped {}
    } else {
        puts [::wovel::paths::report_md $::shipped]
    }
}

test paths-shipped.1 {shipped hd Liberty: mapped onto the nine cells only, sta clean, three paths simulated} -constraints kit -body {
    # Guards the end-to-end flow (check 1, check 5 without the gate). Fails if the run raises
    # (a Yosys/sta warning, a failed ngspice run), the mapping leaves the nine cells, or a path
    # has no ngspice number.
    if {[info exists ::shipped_err]} { error $::shipped_err }
    set m [dict get $::shipped mapping]
    set outside [outside [dict get $m cells]]
    set paths [dict get $::shipped paths]
    set nums [lmap p $paths {expr {[string is double -strict [dict get $p spice]] && [dict get $p spice] > 0}}]
    list $outside [dict get $m constants] [dict get $::shipped sta warnings] [llength $paths] $nums \
        [expr {[::tcl::mathop::+ {*}[dict values [dict get $m cells]]] == [dict get $m total]}]
} -result {{} {} {} 3 {1 1 1} 1}

test paths-sta.1 {an sta warning fails the timing, naming it} -constraints kit -body {
    # Guards the no-warning gate of sta: the SDC names an output port the design lacks. Fails if
    # sta's warning passes or is not named.
    if {[info exists ::shipped_err]} { error $::shipped_err }
    set m [dict get $::shipped mapping]
    set sdc "[::wovel::paths::sdc_text 0.2 0.01]set_load 0.01 \[get_ports nosuch\]\n"
    catch {::wovel::paths::sta_paths $::shipped_lib [dict get $m netlist] adder8 $sdc [file join $::work sta_bad] 3} msg opts
    list [dict get $opts -errorcode] [string match {*Warning*nosuch*} $msg]
} -result {{WOVEL PATHS STA} 1}

test paths-sta.2 {the paths simulated are the three latest arrivals of the design's endpoints, latest first} -constraints kit -body {
    # Guards the choice of check 5's paths (sta/paths.tcl: report_checks -path_delay max): asked
    # for as many paths as the design has endpoints, sta gives each endpoint's latest path; the
    # three check 5 takes must be the three latest of those, in falling order. Fails if the
    # paths are the earliest (min for max) or not ranked latest first.
    if {[info exists ::shipped_err]} { error $::shipped_err }
    set m [dict get $::shipped mapping]
    set sdc [::wovel::paths::sdc_text 0.2 0.01]
    set three [lmap p [dict get [::wovel::paths::sta_paths $::shipped_lib [dict get $m netlist] adder8 $sdc \
        [file join $::work sta_three] 3] paths] {dict get $p arrival}]
    set all [lmap p [dict get [::wovel::paths::sta_paths $::shipped_lib [dict get $m netlist] adder8 $sdc \
        [file join $::work sta_all] 100] paths] {dict get $p arrival}]
    set latest [lrange [lsort -real -decreasing $all] 0 2]
    list [llength $all] [expr {$three eq [lsort -real -decreasing $three]}] \
        [expr {[lmap a $three {format %.6f $a}] eq [lmap a $latest {format %.6f $a}]}] \
        [expr {[lindex $latest 0] > [lindex [lsort -real $all] 0]}]
} -result {9 1 1 1}

# ---------------------------------------------------------------------------------------------
# A library written by characterize (hd, -grid 5): gated at 10 %

source [file join [file dirname [file normalize [info script]]] liberty_sample.tcl]
if {[testConstraint kit]} {
    set ::t0 [clock milliseconds]
    if {[catch {
        foreach fam {hd hdll} {
            set ::written_lib($fam) [::sample::library $fam]
            set ::written_all($fam) [::wovel::paths::run $::written_lib($fam) $fam -rundir [file join $::work written_$fam] -workers $::workers]
            puts [::wovel::paths::report_md $::written_all($fam)]
        }
        set ::written $::written_all(hd)

    } ::written_err]} {
        set ::written {}
    } else {
        unset ::written_err
        puts [format "characterize (CI sample) + paths: %.0f s wall" [expr {([clock milliseconds] - $::t0) / 1000.0}]]
    }
}

foreach fam {hd hdll} {
    test paths-written.1-$fam "written $fam library (CI sample): the three worst paths at each input transition within 10 % of ngspice" -constraints kit -body {
        # The gate's real use. Fails if any path misses 10 % or the flow raises.
        if {[info exists ::written_err]} { error $::written_err }
        set w $::written_all($fam)
        set out {}
        foreach p [dict get $w paths] {
            if {[dict get $p verdict] ne "pass"} {
                lappend out "[dict get $p transition] ns [dict get $p start]->[dict get $p end]: sta [dict get $p arrival] ngspice [dict get $p spice] [dict get $p reason]"
            }
        }
        list [dict get $w pass] [llength [dict get $w paths]] [dict get [dict get $w mapping] constants] $out
    } -result {1 9 {} {}}
}

# The path P simulated (hd) by the copy of the project with tests/patches/PATCH.patch applied:
# its simulate result (verdict, spice, reason, error, deck), handed back through a file.
proc patched_path {patch p name} {
    set dest [::patched::copy $patch [file join $::work copy_$patch]]
    set rundir [file join $::work $name]
    ::patched::run $dest [string cat "set p [list $p]; set rundir [list $rundir]\n" {
        set s [lindex [::wovel::paths::simulate [list $p] hd -rundir $rundir -workers 1] 0]
        ::wovel::write_file [file join $rundir result.dict] \
            [dict filter $s key verdict spice reason error deck]
        puts [list done]
    }]
    return [::wovel::read_file [file join $rundir result.dict]]
}

test paths-fault.1 {planted (a patch on a copy): a side input at its non-sensitising value fails that path} -constraints kit -body {
    # Guards the sensitisation: with the first side input of the first path's first stage that
    # has one flipped (paths_side_not_sensitising.patch), the path's edge stops at that cell,
    # while the unpatched product passed the same path. Fails if the path still passes, the
    # reason does not name a stage, the copy's deck lacks the flipped input, or the product's
    # own run of the path did not pass.
    if {[info exists ::written_err]} { error $::written_err }
    set p [lindex [dict get $::written paths] 0]
    set s [patched_path paths_side_not_sensitising $p fault_side]
    list [dict get $p verdict] [dict get $s verdict] [dict get $s spice] \
        [string match {stage * made no * edge*} [dict get $s reason]] \
        [regexp -all {PLANTED FAULT: side input} [::wovel::read_file [dict get $s deck]]] \
        [regexp -all {PLANTED FAULT} [::wovel::read_file [dict get $p deck]]]
} -result {pass fail {} 1 1 0}

test paths-fault.2 {planted (a patch on a copy): the output load 10x in the deck only fails that path} -constraints kit -body {
    # Guards the load in the decks: 40 receiver cells where the SDC says 4 (paths_load_x10.patch),
    # while the unpatched product passed the same path. Fails if the path's ngspice delay stays
    # within 10 % of sta's, the copy's deck does not carry the load on exactly one port, or the
    # product's own run of the path did not pass.
    if {[info exists ::written_err]} { error $::written_err }
    set p [lindex [dict get $::written paths] 0]
    set s [patched_path paths_load_x10 $p fault_load]
    list [dict get $p verdict] [dict get $s verdict] [expr {[dict get $s error] > 0.10}] \
        [regexp -all {PLANTED FAULT} [::wovel::read_file [dict get $s deck]]] \
        [regexp -all {PLANTED FAULT} [::wovel::read_file [dict get $p deck]]]
} -result {pass fail 1 1 0}

cleanupTests
