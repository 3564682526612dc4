# Issue 8 on the CI sample (tests/liberty_sample.tcl: inv_2 buf_8 clkbuf_4 xor2_1 nand2_1 nor2_1
# of both libraries, characterised afresh on a reduced 9 x 7 grid): every check of a written
# library.
#   1. sta reads each written library with no warning (the mapping and the timed paths of check
#      1 and 5 are tests/paths.test, on the same libraries);
#   2-3. direct runs at points the fit never saw against the library's interpolation, every
#      table type of every arc; sense, when, sdf_cond, function, pins, pin capacitances (second
#      method), max_capacitance/max_transition (tcl/wovel/libcheck.tcl);
#   4. the kit median against the shipped tables, an accuracy gate: it must pass on the written
#      library, every cell whose own tables miss it must be left out of the library, and each
#      left-out cell stands in this run's UNMET rows (liberty-sample.rows) with the medians this
#      run measured;
#   and the written library says its grid is reduced;
#   5. check 3's area on text edits of the written library (one cell twice, one half, two cells
#      of different areas swapped, one just past the limit each side and just inside).
# It fails if any check 2, 3 or 4 value is past its limit, if an edited area passes or an
# unedited cell fails, if a cell that misses the kit median
# is written or one that meets it is left out, if a left-out cell has no row with its measured
# value, if sta warns on a written library, or if the sample's grid is not what the header
# says. The checks' own limits, each just past and just inside, are tests/libcheck.test;
# planted faults in a written library are tests/liberty_faults.test.
package require tcltest
namespace import ::tcltest::*
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice sta}
set kit [testConstraint kit]
source [file join [file dirname [file normalize [info script]]] liberty_sample.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory liberty_run]

package require json
if {$kit} {
    set t0 [clock milliseconds]
    set rows {}
    foreach fam {hd hdll} {
        set lib($fam) [::sample::library $fam]
        set rep($fam) [json::json2dict [::wovel::read_file [file rootname $lib($fam)].json]]
        lappend rows {*}[::wovel::char::unmet_rows [file rootname $lib($fam)].json]
        set res($fam) [::wovel::libcheck::run $lib($fam) $fam -rundir [file join $work check_$fam] \
            -workers [::wovel::pool::default_workers]]
        puts [format "libcheck %s (CI sample, 9 x 7): gates %s; %d decks, %.0f s ngspice CPU" $fam \
            [dict get $res($fam) gates] [dict get $res($fam) decks] [dict get $res($fam) cpu_s]]
    }
    set report [file join $root build liberty-sample.md]
    ::wovel::write_atomic $report [::wovel::libcheck::report_text [list $res(hd) $res(hdll)]]
    # This run's UNMET rows of the sample: the cells its characterisation left out.
    ::wovel::unmet::write liberty-sample $rows
    puts [format "liberty sample: %.0f s wall; report %s" [expr {([clock milliseconds] - $t0) / 1e3}] $report]
}

# TEXT (a written library) with CELL's area written as VALUE.
proc set_area {text family cell value} {
    set c [string first "cell (\"[::wovel::bench::cell_name $family $cell]\")" $text]
    if {$c < 0} { error "no cell $cell in the written $family library" }
    if {![regexp -start $c -indices {area : [^;]*;} $text at]} { error "no area after cell $cell" }
    string replace $text {*}$at "area : [format %.10g $value];"
}
# The cells whose area check 3 fails on TEXT (written to NAME in the run folder and read back).
proc area_fails {family text name} {
    set p [file join $::work $name.lib]
    ::wovel::write_file $p $text
    lassign [::wovel::libcheck::read_library $p $family {}] u views
    set out {}
    dict for {c e} [::wovel::libcheck::check_area $views $family] { if {![dict get $e pass]} { lappend out $c } }
    lsort $out
}

foreach fam {hd hdll} {
    test liberty-1-$fam "sta reads the written $fam library with no warning" -constraints kit -body {
        set dir [file join $work sta_$fam]
        file mkdir $dir
        set f [open [file join $dir read.tcl] w]
        puts $f "read_liberty [list $lib($fam)]\nputs wovel_read_done\nexit"
        close $f
        set out [exec sta -no_init -no_splash -exit [file join $dir read.tcl] 2>@1]
        list [regexp -nocase {warning|error} $out] [string match *wovel_read_done* $out]
    } -result {0 1}

    test liberty-2-$fam "checks 2, 3 and 4 pass on every arc and pin of the written $fam sample" -constraints kit -body {
        set g [dict get $res($fam) gates]
        set bad {}
        dict for {k v} $g { if {!$v} { lappend bad $k } }
        # Check 2 saw every arc of the written cells and all four table types.
        set arcs 0
        set kinds {}
        dict for {c groups} [dict get $res($fam) check2] {
            dict for {k a} $groups { incr arcs; lappend kinds {*}[dict keys [dict get $a kinds]] }
        }
        set want 0
        foreach c [dict get $res($fam) cells] { incr want [dict get $rep($fam) cells $c arcs] }
        list [dict get $res($fam) pass] $bad [expr {$arcs == $want && $arcs > 0}] [lsort -unique $kinds]
    } -result {1 {} 1 {cell_fall cell_rise fall_transition rise_transition}}

    test liberty-3-$fam "the kit median per cell: a cell is written exactly when every table type meets 25 %, and each left-out cell is a row of this run with its medians" -constraints kit -body {
        set limit [dict get $rep($fam) kit_median_limit]
        set text [join [lindex [::wovel::unmet::read_rows [file join [::wovel::unmet::run_dir] liberty-sample.rows]] 1] \n]
        set written [dict get $res($fam) cells]
        set bad {}
        set out {}
        dict for {c info} [dict get $rep($fam) cells] {
            set worst [tcl::mathfunc::max {*}[lmap {k m} [dict get $info kit_median] {dict get $m median}]]
            set w [string is true [dict get $info written]]
            if {$w != ($worst <= $limit)} { lappend bad "$c: written $w, worst median $worst" }
            if {$w != ($c in $written)} { lappend bad "$c: written $w in the report, in the library: [expr {$c in $written}]" }
            if {!$w} {
                lappend out $c
                # The row holds this run's medians of the table types that missed.
                set m [lindex [lsort -real -decreasing [lmap {k x} [dict get $info kit_median] {dict get $x median}]] 0]
                if {![regexp -line "^\\| written $fam Liberty: $c left out of \\S+ \\(kit-median gate\\) \\| 8 \\| .*median [format %.1f [expr {100 * $m}]] % over" $text]} {
                    lappend bad "$c: no row with its worst median [format %.1f [expr {100 * $m}]] %"
                }
            }
        }
        # buf_8's rise and fall transitions miss in both libraries (28-30 % here): the gate's
        # path that leaves a cell out is exercised on every run.
        list $bad [expr {"buf_8" in $out}]
    } -result {{} 1}

    test liberty-4-$fam "the $fam sample says its grid is reduced: 9 transitions x 7 loads in the header and in every table" -constraints kit -body {
        set f [open $lib($fam)]; set text [read $f]; close $f
        set shapes {}
        dict for {name c} [::wovel::liberty::read_cells $lib($fam) [lmap x $::sample::cells {::wovel::bench::cell_name $fam $x}]] {
            dict for {p pd} [dict get $c pins] {
                foreach g [dict get $pd timing] {
                    dict for {kind t} [dict get $g tables] { lappend shapes [llength [dict get $t index_1]]x[llength [dict get $t index_2]] }
                }
            }
        }
        list [regexp {9 x 7 grid \(input transitions x loads\)} $text] [lsort -unique $shapes]
    } -result {1 9x7}

    test liberty-5-$fam "check 3's area on the written $fam sample: clean; one cell twice or half, inv_2 and clkbuf_4 swapped, just past the limit each side: caught on those cells only" -constraints kit -body {
        # Guards the area check (check_area, whose verdicts make the gate check3_area) against
        # what a faulty writer would leave: the written text edited and read back. inv_2's W x H
        # is the kit LEF's (hd 1.380 x 2.720, hdll 1.840 x 2.720); clkbuf_4 is two sites wider.
        # Fails if the unedited library fails, an edited area passes, an unedited cell fails,
        # or an area just inside the limit fails.
        set text [::wovel::read_file $lib($fam)]
        set ref [dict get $res($fam) check3 area]
        set a [dict get $ref inv_2 area]
        set lim [dict get $ref inv_2 limit]
        set wh [dict get $ref inv_2 lef_area]
        set swapped [set_area [set_area $text $fam inv_2 [dict get $ref clkbuf_4 area]] $fam clkbuf_4 $a]
        set out [list [dict get $res($fam) gates check3_area] [dict get $ref inv_2 w] [dict get $ref inv_2 h] \
            [area_fails $fam $text area_clean] \
            [area_fails $fam [set_area $text $fam inv_2 [expr {2 * $a}]] area_twice] \
            [area_fails $fam [set_area $text $fam nand2_1 [expr {[dict get $ref nand2_1 area] / 2}]] area_half] \
            [area_fails $fam $swapped area_swapped]]
        foreach f {1.01 0.99 -1.01 -0.99} {
            lappend out [area_fails $fam [set_area $text $fam inv_2 [expr {$wh + $f * $lim}]] area_$f]
        }
        set out
    } -result [list 1 {*}[dict get {hd {1.380 2.720} hdll {1.840 2.720}} $fam] {} inv_2 nand2_1 {clkbuf_4 inv_2} inv_2 {} inv_2 {}]
}

cleanupTests
