# Guards the checks of a written Liberty library (tcl/wovel/libcheck.tcl, issue 8 checks 2-4):
# the bilinear table interpolation (against OpenSTA's own lookups), the units a header gives,
# the check-2 points (inside the grid, off its lines, at least 10, fixed per arc), every gate
# with a value just under and just over each limit on each side, the sense classification, the
# check-4 comparison with the shipped tables (a shipped library against itself and against a
# copy scaled just past the median limit), the area check's own reading of the cell LEF's SIZE
# (against the writer's reader on every macro of both kits), and the second pin-capacitance
# method against known capacitors. It fails when an interpolation differs from sta, when a value
# just past a limit passes or one just inside fails, when the two LEF readings differ, or when
# the capacitance method misreads a linear capacitor.
# Kit tests need $PDK_ROOT and ngspice (constraint kit; without them each fails naming what is
# missing); the sta test
# needs sta on PATH. Run: tclsh tests/all.tcl libcheck (about 5 s: one sta run, one ngspice deck)

package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[lsearch -exact $auto_path [file join $::root tcl]] < 0} {
    lappend auto_path [file join $::root tcl]
}
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}
::needs::gate sta {hd hdll ngspice sta}

set ::work [file join [pwd] libcheck_work]
file mkdir $::work

# A table dict from a function f(x, y) on the axes.
proc table_of {a1 a2 body} {
    set rows {}
    foreach x $a1 {
        set row {}
        foreach y $a2 { lappend row [apply [list {x y} $body] $x $y] }
        lappend rows $row
    }
    dict create index_1 $a1 index_2 $a2 values $rows
}
proc near {a b {tol 1e-12}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# ---- interpolation ------------------------------------------------------------------------

test libcheck-interp.1 {bilinear interpolation reproduces a bilinear function inside and outside the grid} -body {
    # Guards interp: OpenSTA's rule (linear in the index values, the enclosing cell, the edge
    # cell's extrapolation outside). A bilinear function must come back exactly anywhere; fails
    # if a cell is picked wrong or the extrapolation clamps.
    set a1 {0.01 0.03 0.1 0.5 2.0}
    set a2 {0.001 0.004 0.02 0.1}
    set f {expr {0.3 + 2.0 * $x + 7.0 * $y + 11.0 * $x * $y}}
    set t [table_of $a1 $a2 $f]
    set bad {}
    foreach {x y} {0.01 0.001 2.0 0.1 0.05 0.01 0.7 0.05 0.005 0.0005 3.0 0.2 0.02 0.3 1.0 0.0001} {
        set want [apply [list {x y} $f] $x $y]
        set got [::wovel::libcheck::interp $t $x $y]
        if {![near $got $want 1e-12]} { lappend bad "$x $y: $got != $want" }
    }
    set bad
} -result {}

test libcheck-interp.2 {interpolation is piecewise: a kink between grid lines is not smoothed} -body {
    # Guards the cell choice: values at grid points are returned exactly and a point between
    # two grid lines uses only those two. Fails if a wider stencil is used.
    set t [dict create index_1 {1 2 3} index_2 {1 2} values {{0 0} {10 10} {10 10}}]
    list [::wovel::libcheck::interp $t 2 1.5] [::wovel::libcheck::interp $t 2.5 1] [::wovel::libcheck::interp $t 1.5 2]
} -result {10.0 10.0 5.0}

test libcheck-interp.3 {interpolation equals OpenSTA's table lookups on shipped hd inv_2} -constraints sta -body {
    # Guards interp against the reference implementation: sta's report_dcalc prints the table
    # value it looked up for an input transition and load; four points (inside, between rows,
    # below and above the grid) on all four tables of the shipped inv_2. Fails on any
    # difference beyond sta's 6 printed digits.
    set lib [::wovel::config::pdk_path [dict get $::wovel::config::library hd liberty]]
    set pts {{0.137 0.0071} {0.02 0.0008} {0.005 0.0003} {6.0 0.5}}
    set dir [file join $::work sta]
    file mkdir $dir
    set v "module top ([join [lmap k {1 2 3 4} {string cat in$k , out$k}] {, }]);\n"
    foreach k {1 2 3 4} { append v "input in$k; output out$k;\nsky130_fd_sc_hd__inv_2 u$k (.A(in$k), .Y(out$k));\n" }
    append v "endmodule\n"
    ::wovel::write_file [file join $dir n.v] $v
    set s "read_liberty $lib\nread_verilog [file join $dir n.v]\nlink_design top\n"
    set k 0
    foreach p $pts {
        incr k
        append s "set_input_transition [lindex $p 0] \[get_ports in$k\]\nset_load [lindex $p 1] \[get_ports out$k\]\n"
    }
    set k 0
    foreach p $pts { incr k; append s "puts \"POINT $k\"\nreport_dcalc -from u$k/A -to u$k/Y -digits 6\n" }
    ::wovel::write_file [file join $dir s.tcl] $s
    set out [exec sta -no_init -no_splash -exit [file join $dir s.tcl] 2>@1]
    set cell [dict get [::wovel::liberty::read_cells $lib sky130_fd_sc_hd__inv_2] sky130_fd_sc_hd__inv_2]
    set tables [dict get [lindex [dict get $cell pins Y timing] 0] tables]
    set bad {}
    set n 0
    foreach chunk [lrange [split [string map {"POINT " \x01} $out] \x01] 1 end] {
        set k [lindex $chunk 0]
        lassign [lindex $pts [expr {$k - 1}]] x y
        # Falling output first (A rises), delay then slew; then the rising output.
        set vals [regexp -all -inline {Table value = ([-0-9.e]+)} $chunk]
        foreach {-> val} $vals kind {cell_fall fall_transition cell_rise rise_transition} {
            set mine [::wovel::libcheck::interp [dict get $tables $kind] $x $y]
            incr n
            if {abs($mine - $val) > 1.5e-6} { lappend bad "point $k $kind: sta $val, interp $mine" }
        }
    }
    list $n $bad
} -result {16 {}}

# ---- units --------------------------------------------------------------------------------

test libcheck-units.1 {time_unit and capacitive_load_unit scale the values; a wrong unit is an error} -body {
    # Guards units: a header's units are what every value means (a library whose unit is written
    # wrong by 1000 must be read as 1000 times off). Fails if a unit is ignored or misread.
    set h {time_unit 1ns capacitive_load_unit {1 pf} slew_derate_from_library 0.75
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_fall 80 input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50}
    set u1 [::wovel::libcheck::units $h]
    set u2 [::wovel::libcheck::units [dict merge $h {time_unit 1ps capacitive_load_unit {1 ff}}]]
    set u3 [::wovel::libcheck::units [dict merge $h {time_unit 10ps capacitive_load_unit {0.1 pf}}]]
    catch {::wovel::libcheck::units [dict merge $h {time_unit 1furlong}]} e1
    catch {::wovel::libcheck::units [dict merge $h {capacitive_load_unit {1 pff}}]} e2
    list [dict get $u1 time_ns] [dict get $u1 cap_pf] [dict get $u1 derate] [dict get $u2 time_ns] [dict get $u2 cap_pf] \
        [dict get $u3 time_ns] [dict get $u3 cap_pf] $e1 $e2
} -result {1.0 1.0 0.75 0.001 0.001 0.01 0.1 {library: time_unit "1furlong" is not a number and fs|ps|ns|us|ms|s} {library: capacitive_load_unit "1 pff" is not (number, ff|pf|nf|uf)}}

# ---- check 2 points -----------------------------------------------------------------------

test libcheck-points.1 {check-2 points: at least 10, strictly inside the grid, off every grid line, fixed per arc} -body {
    # Guards points: the direct runs must see points the fit never saw (a point on a grid line
    # would check the fit against itself along one axis). Fails if a point falls on or within
    # 10 % (log) of a grid line, outside the grid, if fewer than 10 are made, or if the same arc
    # gets other points on a second call.
    set out {}
    foreach {a1 a2} {{0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5.0} {0.0005 0.0015 0.0045 0.0135 0.04 0.12 0.36}
                     {0.01 0.2236 5.0} {0.0005 0.01 0.2}} {
        set p [::wovel::libcheck::points $a1 $a2 "hd inv_2 A"]
        set again [::wovel::libcheck::points $a1 $a2 "hd inv_2 A"]
        set other [::wovel::libcheck::points $a1 $a2 "hd inv_2 B"]
        set bad {}
        foreach q $p {
            lassign $q x y how
            foreach {v axis} [list $x $a1 $y $a2] {
                if {$v <= [lindex $axis 0] || $v >= [lindex $axis end]} { lappend bad "$v outside" }
                foreach g $axis {
                    # distance in units of the local cell (log)
                    set i [::wovel::libcheck::AxisIndex $axis $v]
                    set cellw [expr {log([lindex $axis [expr {$i + 1}]]) - log([lindex $axis $i])}]
                    if {abs(log($v) - log($g)) < 0.1 * $cellw} { lappend bad "$v on line $g" }
                }
            }
        }
        lappend out [expr {[llength $p] >= 10}] [llength $bad] [expr {$p eq $again}] [expr {$p ne $other}] \
            [llength [lsearch -all -index 2 $p mid]] [expr {[llength [lsearch -all -index 2 $p off]] >= 6}]
    }
    set out
} -result {1 0 1 1 9 1 1 0 1 1 4 1}

# ---- gates: just inside and just past each limit, each side -------------------------------

test libcheck-gate.1 {check 2: max(5 %, 2 ps), relative and absolute, above and below} -body {
    # Guards table_gate at its limits: 5 % of the direct run above 40 ps, 2 ps below. Fails if
    # a value just past a limit passes or one just inside fails, on either side.
    set out {}
    foreach {lib sim} {1.0499 1.0 1.0501 1.0 0.9501 1.0 0.9499 1.0
                       0.0219 0.02 0.0221 0.02 0.0181 0.02 0.0179 0.02} {
        lappend out [dict get [::wovel::libcheck::table_gate $lib $sim] pass]
    }
    set out
} -result {1 0 1 0 1 0 1 0}

test libcheck-gate.2 {check 3: capacitance, max_transition window and axis attributes, each side} -body {
    # Guards cap_gate, maxtran_gate and axis_gate at their limits, and that the capacitance
    # window still rejects a factor of 2 from either end of the range it was measured on
    # (0.935-1.295). Fails if a value just past a limit passes or one just inside fails.
    set clo [dict get $::wovel::libcheck::limit cap low]
    set chi [dict get $::wovel::libcheck::limit cap high]
    set lo [dict get $::wovel::libcheck::limit max_transition low]
    set hi [dict get $::wovel::libcheck::limit max_transition high]
    set ax [dict get $::wovel::libcheck::limit axis]
    set e 1e-6
    set out {}
    foreach r [list [expr {$chi - $e}] [expr {$chi + $e}] [expr {$clo + $e}] [expr {$clo - $e}]] {
        lappend out [dict get [::wovel::libcheck::cap_gate [expr {0.004 * $r}] 0.004] pass]
    }
    foreach r [list [expr {$hi - $e}] [expr {$hi + $e}] [expr {$lo + $e}] [expr {$lo - $e}]] {
        lappend out [dict get [::wovel::libcheck::maxtran_gate [expr {2.0 * $r}] 2.0] pass]
    }
    foreach r [list [expr {1 + $ax * 0.9}] [expr {1 + $ax * 1.1}] [expr {1 - $ax * 0.9}] [expr {1 - $ax * 1.1}]] {
        lappend out [dict get [::wovel::libcheck::axis_gate [expr {0.3 * $r}] 0.3] pass]
    }
    foreach r {1.87 0.6475} { lappend out [dict get [::wovel::libcheck::cap_gate $r 1.0] pass] }
    set out
} -result {1 0 1 0 1 0 1 0 1 0 1 0 0 0}

test libcheck-gate.2b {check 3's max corner judges the larger of the two edges' output transitions, in either order} -body {
    # Guards maxtran_gate on the rise and fall transitions of the direct run at (max_transition,
    # max_capacitance): one edge past the window above (2.3 of 2.0) fails whichever edge it is,
    # both edges under the window's low end (0.475 of it) fail, one edge at the limit with the
    # other far under passes. Fails if the smaller edge is judged.
    set out {}
    foreach outs {{1.0 2.3} {2.3 1.0} {0.9 0.95} {0.95 0.9} {0.9 2.0} {2.0 0.9}} {
        set g [::wovel::libcheck::maxtran_gate $outs 2.0]
        lappend out [dict get $g out] [dict get $g pass]
    }
    set out
} -result {2.3 0 2.3 0 0.95 0 0.95 0 2.0 1 2.0 1}

test libcheck-gate.3 {check 4: the median limit, just under and just over} -body {
    # Guards median_gate and median: 25 % passes, a hair over fails. Fails otherwise.
    list [dict get [::wovel::libcheck::median_gate 0.2499] pass] [dict get [::wovel::libcheck::median_gate 0.2501] pass] \
        [::wovel::libcheck::median {0.3 0.1 0.2}] [::wovel::libcheck::median {0.4 0.1 0.2 0.3}]
} -result {1 0 0.2 0.25}

test libcheck-gate.4 {sense from the output levels: both rails needed, either direction} -body {
    # Guards sense_of: positive when the output ends high after the pin rises and low after it
    # falls, negative the other way, none when it ends between or does not move. Fails if a
    # level just inside 10 %/90 % of the supply is misread or one just outside is accepted.
    set v 1.44
    list [::wovel::libcheck::sense_of 1.44 0.0 $v] [::wovel::libcheck::sense_of 0.0 1.44 $v] \
        [::wovel::libcheck::sense_of [expr {0.9 * $v + 1e-6}] [expr {0.1 * $v - 1e-6}] $v] \
        [::wovel::libcheck::sense_of [expr {0.9 * $v - 1e-6}] 0.0 $v] \
        [::wovel::libcheck::sense_of 0.0 [expr {0.1 * $v + 1e-3}] $v] [::wovel::libcheck::sense_of 1.44 1.44 $v]
} -result {positive_unate negative_unate positive_unate none none none}

test libcheck-gate.5 {sdf_cond read as a state; output levels as logic values} -body {
    # Guards SdfState (an sdf_cond must name the when's state; anything but a conjunction of
    # PIN==1'bV is not read as one) and Level (10 %/90 % of the supply). Fails if a malformed
    # sdf_cond is read as some state or a level between the rails counts as 0 or 1.
    list [::wovel::libcheck::SdfState "B==1'b1&&A2==1'b0"] [::wovel::libcheck::SdfState "A==1'b1 && B==1'b0"] \
        [::wovel::libcheck::SdfState "A==1'b2"] [::wovel::libcheck::SdfState "A&B"] \
        [::wovel::libcheck::Level 1.3 1.44] [::wovel::libcheck::Level 0.14 1.44] [::wovel::libcheck::Level 0.7 1.44]
} -result {{A2 0 B 1} {A 1 B 0} {} {} 1 0 {}}

test libcheck-gate.6 {check 3: area against the LEF's W x H, just inside and just past each side; twice, half, one site more or less} -body {
    # Guards area_gate: the limit is what the LEF's last printed place (0.0005 um on W and H)
    # leaves open, 0.0005 (W + H) + 0.0005^2 um2 (inv_2 1.380 x 2.720: 0.00205025). Fails if an
    # area just past it passes or one just inside fails, on either side, or if twice, half, or
    # the area of a cell one 0.46 um site wider or narrower passes.
    set w 1.380
    set h 2.720
    set ref [expr {$w * $h}]
    set lim [dict get [::wovel::libcheck::area_gate $ref $w $h] limit]
    set out [list [format %.8f $lim]]
    foreach f {0.99 1.01 -0.99 -1.01} {
        lappend out [dict get [::wovel::libcheck::area_gate [expr {$ref + $f * $lim}] $w $h] pass]
    }
    foreach a [list [expr {2 * $ref}] [expr {$ref / 2}] [expr {($w + 0.46) * $h}] [expr {($w - 0.46) * $h}]] {
        lappend out [dict get [::wovel::libcheck::area_gate $a $w $h] pass]
    }
    set out
} -result {0.00205025 1 0 1 0 0 0 0 0}

# ---- check 3: the cell LEF's SIZE -----------------------------------------------------------

test libcheck-area.1 {the cell LEF's SIZE read by the check equals the writer's reader on every MACRO of both kits} -constraints kit -body {
    # Guards LefSizes, the area check's own reading of the cell LEF (the writer's area comes
    # through ::wovel::techlef::read_macros): the two must agree on W and H of all 437 hd and
    # 332 hdll macros, and hd inv_2 reads as its LEF prints it (SIZE 1.380 BY 2.720). Fails if
    # a macro is missed, misread or taken from another macro's block.
    set out {}
    foreach fam {hd hdll} {
        set lef [::wovel::config::pdk_path [dict get $::wovel::config::library $fam lef]]
        set names [regexp -all -inline -line {^MACRO\s+(\S+)} [::wovel::read_file $lef]]
        set names [lmap {- n} $names {set n}]
        set mine [::wovel::libcheck::LefSizes $lef $names]
        set theirs [::wovel::techlef::read_macros $lef $names]
        set bad {}
        foreach n $names {
            if {![dict exists $mine $n]} { lappend bad "$n: no SIZE"; continue }
            lassign [dict get $theirs $n size] w h
            if {[dict get $mine $n w] != $w || [dict get $mine $n h] != $h} { lappend bad "$n: [dict get $mine $n] vs $w $h" }
        }
        lappend out [llength $names] [dict size $mine] $bad
    }
    set hd [::wovel::libcheck::LefSizes [::wovel::config::pdk_path [dict get $::wovel::config::library hd lef]] sky130_fd_sc_hd__inv_2]
    lappend out [dict get $hd sky130_fd_sc_hd__inv_2 w] [dict get $hd sky130_fd_sc_hd__inv_2 h]
} -result {437 437 {} 332 332 {} 1.380 2.720}

test libcheck-area.2 {the check's LEF reading: SITE and PIN blocks, a macro without SIZE, a malformed SIZE at FILE:LINE; the area check fails what it cannot compare} -body {
    # Guards LefSizes and check_area on a made-up LEF: a SITE's SIZE is no macro's, a PIN's END
    # does not close the macro, a macro not asked for is skipped, a SIZE not of the form W BY H
    # is an error naming the file and line, and a cell with no written area or no SIZE fails
    # (a check that cannot compare must not pass). Fails otherwise.
    set lef [file join $::work nokit.lef]
    ::wovel::write_file $lef [join {
        "VERSION 5.7 ;"
        "SITE unithd"
        "  SIZE 0.46 BY 2.72 ;"
        "END unithd"
        "MACRO nokit__a_1"
        "  CLASS CORE ;"
        "  PIN A"
        "    DIRECTION INPUT ;"
        "  END A"
        "  SIZE 1.380 BY 2.720 ; # the cell"
        "END nokit__a_1"
        "MACRO nokit__b_1"
        "  SIZE 2.760 BY 2.720 ;"
        "END nokit__b_1"
        "MACRO nokit__c_1"
        "  SIZE 1.380 BY two ;"
        "END nokit__c_1"
        "MACRO nokit__d_1"
        "END nokit__d_1"
        "END LIBRARY"
    } \n]
    set got [::wovel::libcheck::LefSizes $lef {nokit__a_1 nokit__d_1 nokit__zz}]
    set rc [catch {::wovel::libcheck::LefSizes $lef {nokit__b_1 nokit__c_1}} err]
    set views [dict create \
        a [dict create full nokit__a_1 cell {area 3.7536}] \
        b [dict create full nokit__b_1 cell {area 3.7536}] \
        n [dict create full nokit__a_1 cell {area {}}] \
        d [dict create full nokit__d_1 cell {area 1.0}]]
    set v [::wovel::libcheck::check_area $views hd $lef]
    list $got $rc [string map [list $lef LEF] $err] [lmap c {a b n d} {dict get $v $c pass}] \
        [dict get $v n problem] [string map [list $lef LEF] [dict get $v d problem]]
} -result {{nokit__a_1 {w 1.380 h 2.720 line 10}} 1 {LEF:16: MACRO nokit__c_1: SIZE must read 'SIZE W BY H ;' with numbers: SIZE 1.380 BY two ;} {1 0 0 0} {no area written} {no SIZE of MACRO nokit__d_1 in LEF}}

# ---- check 4 ------------------------------------------------------------------------------

proc shipped_views {family cells} {
    set p [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]]
    ::wovel::libcheck::read_library $p $family $cells
}
# Every table value of every group of VIEWS multiplied by F.
proc scale_views {views f} {
    dict for {c v} $views {
        set gs {}
        foreach g [dict get $v groups] {
            dict for {k t} [dict get $g tables] {
                dict set g tables $k values [lmap row [dict get $t values] {lmap x $row {expr {$x * $f}}}]
            }
            lappend gs $g
        }
        dict set views $c groups $gs
    }
    return $views
}

test libcheck-shipped.1 {a shipped library against itself: every median 0; hdll groups matched by when} -constraints kit -body {
    # Guards check4's matching (related_pin, sense, the when that selects the written group's
    # state) and its units: the same tables must compare at 0 everywhere. Fails if a group is
    # matched to another arc's table or a point is dropped.
    set out {}
    foreach fam {hd hdll} {
        lassign [shipped_views $fam {inv_2 mux2_1 o21ai_1 xor2_1}] u v
        set c4 [::wovel::libcheck::check4 $v $u $v $u]
        lappend out $fam [lmap k {cell_rise cell_fall rise_transition fall_transition} {
            list [dict get $c4 kinds $k median] [dict get $c4 kinds $k pass] [expr {[dict get $c4 kinds $k n] > 100}]
        }] [dict get $c4 unmatched]
    }
    set out
} -result {hd {{0.0 1 1} {0.0 1 1} {0.0 1 1} {0.0 1 1}} {} hdll {{0.0 1 1} {0.0 1 1} {0.0 1 1} {0.0 1 1}} {}}

test libcheck-shipped.2 {check 4 on a copy scaled just under and just over the median limit} -constraints kit -body {
    # Guards the check-4 gate through the whole comparison: every value x 1.2499 passes, x 1.2501
    # fails, and x 0.7501 / 0.7499 likewise below. Fails if the median or its gate is off.
    lassign [shipped_views hd {inv_2 nand2_1}] u v
    set out {}
    foreach f {1.2499 1.2501 0.7501 0.7499} {
        set c4 [::wovel::libcheck::check4 [scale_views $v $f] $u $v $u]
        lappend out [lmap k {cell_rise cell_fall rise_transition fall_transition} {dict get $c4 kinds $k pass}]
    }
    set out
} -result {{1 1 1 1} {0 0 0 0} {1 1 1 1} {0 0 0 0}}

# The views with one table type of one cell scaled by F.
proc scale_kind {views cell kind f} {
    set v [dict get $views $cell]
    set gs {}
    foreach g [dict get $v groups] {
        dict set g tables $kind values [lmap row [dict get $g tables $kind values] {lmap x $row {expr {$x * $f}}}]
        lappend gs $g
    }
    dict set views $cell groups $gs
    return $views
}

test libcheck-shipped.cells {per cell: one table type of one cell just past the median limit leaves out that cell alone} -constraints kit -body {
    # Guards the kit-median gate per cell (::wovel::libcheck::cells_missing, which the
    # characterisation uses to leave cells out of a written library): in a set of three shipped
    # cells compared with themselves, one cell's one table type is scaled just past the limit
    # (x 1.2501, x 0.7499) or just inside (x 1.2499, x 0.7501), for each table type. Fails if the
    # cell past the limit is kept, a cell inside is left out, another cell is touched, or the
    # miss is named on another table type.
    lassign [shipped_views hd {inv_2 nand2_1 nor2_1}] u v
    set out {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        foreach {f want} {1.2501 {nand2_1} 0.7499 {nand2_1} 1.2499 {} 0.7501 {}} {
            set c4 [::wovel::libcheck::check4 [scale_kind $v nand2_1 $kind $f] $u $v $u]
            set lo [::wovel::libcheck::cells_missing $c4 {inv_2 nand2_1 nor2_1}]
            set got [dict keys $lo]
            if {$got ne $want || ($want ne "" && [dict get $lo nand2_1 misses] ne $kind)} {
                lappend out "$kind x $f: left out {$got} [expr {[llength $got] ? [dict get $lo [lindex $got 0] misses] : ""}]"
            }
        }
    }
    set out
} -result {}

# The views with the value at row I, column J of table KIND in CELL's first group times F.
proc scale_point {views cell kind i j f} {
    set g [lindex [dict get $views $cell groups] 0]
    set vals [dict get $g tables $kind values]
    lset vals $i $j [expr {[lindex $vals $i $j] * $f}]
    dict set g tables $kind values $vals
    dict set views $cell groups [lreplace [dict get $views $cell groups] 0 0 $g]
    return $views
}

test libcheck-shipped.worst {check 4's worst point per table type and per cell is the largest |error|, in either order} -constraints kit -body {
    # Guards the worst points that reports/liberty.md prints under check 4 (per table type and
    # per cell): shipped hd cells compared with themselves, one point of cell_rise in each cell
    # scaled (one +30 %, the other -15 %) and one inv_2 fall_transition point by +5 % or -5 %,
    # then the sizes exchanged between the cells; the cells read in both orders. Fails if the
    # worst is the smaller error, the first or the last point compared.
    set out {}
    foreach cells {{inv_2 nand2_1} {nand2_1 inv_2}} {
        lassign [shipped_views hd $cells] u v
        foreach {fi fn ft} {0.85 1.30 1.05  1.30 0.85 0.95} {
            set w [scale_point $v inv_2 cell_rise 1 1 $fi]
            set w [scale_point $w nand2_1 cell_rise 2 3 $fn]
            set w [scale_point $w inv_2 fall_transition 3 2 $ft]
            set c4 [::wovel::libcheck::check4 $w $u $v $u]
            set r [list]
            foreach k {cell_rise fall_transition} {
                set x [dict get $c4 kinds $k worst]
                lappend r [list $k [dict get $x cell] [format %+.3f [dict get $x rel]]]
            }
            foreach c {inv_2 nand2_1} {
                set x [dict get $c4 cell_worst $c]
                lappend r [list $c [dict get $x kind] [format %+.3f [dict get $x rel]]]
            }
            lappend out $r
        }
    }
    list [expr {[lrange $out 0 1] eq [lrange $out 2 3]}] {*}[lrange $out 0 1]
} -result {1 {{cell_rise nand2_1 +0.300} {fall_transition inv_2 +0.050} {inv_2 cell_rise -0.150} {nand2_1 cell_rise +0.300}} {{cell_rise inv_2 +0.300} {fall_transition inv_2 -0.050} {inv_2 cell_rise +0.300} {nand2_1 cell_rise -0.150}}}

test libcheck-shipped.3 {check 4 compares transitions as threshold times across derates} -constraints kit -body {
    # Guards the derate conversion: the same physical tables written with derate 0.75 (index_1
    # and transitions divided by 0.75) compare at 0 with the derate-1.0 original. Fails if
    # either axis or the transition values are compared in raw Liberty units.
    lassign [shipped_views hd {inv_2}] u v
    set u2 [dict merge $u {derate 0.75}]
    set v2 $v
    dict for {c x} $v2 {
        set gs {}
        foreach g [dict get $x groups] {
            dict for {k t} [dict get $g tables] {
                dict set g tables $k index_1 [lmap a [dict get $t index_1] {expr {$a / 0.75}}]
                if {[string match *transition $k]} {
                    dict set g tables $k values [lmap row [dict get $t values] {lmap y $row {expr {$y / 0.75}}}]
                }
            }
            lappend gs $g
        }
        dict set v2 $c groups $gs
    }
    set c4 [::wovel::libcheck::check4 $v2 $u2 $v $u]
    lmap k {cell_rise cell_fall rise_transition fall_transition} {expr {[dict get $c4 kinds $k median] < 1e-12}}
} -result {1 1 1 1}

# ---- the report ---------------------------------------------------------------------------

# A check-2 worst point: relative error REL, used/allowed RATIO, at input transition T (ns).
proc c2worst {rel ratio t} {
    dict create rel $rel err [expr {$rel * 0.1}] ratio $ratio pass [expr {$ratio <= 1}] transition $t load_pf 0.01
}
# A check-2 arc entry: A the worst of cell_rise and fall_transition, B of the other two.
proc c2group {a b} {
    dict create problem "" points 10 kinds [dict create cell_rise [dict create pass 1 worst $a] \
        cell_fall [dict create pass 1 worst $b] rise_transition [dict create pass 1 worst $b] \
        fall_transition [dict create pass 1 worst $a]]
}

test libcheck-report.worst {liberty.md: check 2's worst arc per cell and table type, check 3's least and largest ratio and worst area, in either order} -body {
    # Guards the report's own choices (::wovel::libcheck::report_text): per cell and table type
    # the arc with the largest used/allowed (g2's -4.5 % at 0.9 of the limit for cell_rise and
    # fall_transition, g1's for the other two, over a +2 % at 0.4), the range of check 3's
    # output transition at the max corner (0.800 on g1 to 1.050 on g2 of max_transition, g3 at
    # 0.900 between), and the cell whose area is farthest from the LEF's (nand2_1, 0.9 of the
    # limit, over 0.5 and 0.7). Arcs and cells are given in both orders. Fails if a column or
    # the area shows a smaller error, or the range its ends exchanged or inner values.
    set out {}
    foreach rev {0 1} {
        set groups [list g1 [c2group [c2worst 0.02 0.4 0.1] [c2worst -0.045 0.9 0.2]] \
                         g2 [c2group [c2worst -0.045 0.9 0.3] [c2worst 0.02 0.4 0.4]]]
        set max {g1 {ratio 0.8 axis_pass 1} g3 {ratio 0.9 axis_pass 1} g2 {ratio 1.05 axis_pass 1}}
        # Areas off the LEF's W x H by 0.5, -0.9 and 0.7 of the limit.
        set area {}
        foreach {c f} {inv_2 0.5 nand2_1 -0.9 nor2_1 0.7} {
            set lim [dict get [::wovel::libcheck::area_gate 0 1.38 2.72] limit]
            set a [expr {1.38 * 2.72 + $f * $lim}]
            lappend area $c [dict merge [dict create area $a w 1.38 h 2.72] [::wovel::libcheck::area_gate $a 1.38 2.72]]
        }
        if {$rev} {
            set groups [concat [lrange $groups 2 3] [lrange $groups 0 1]]
            set max [concat [lrange $max 4 5] [lrange $max 2 3] [lrange $max 0 1]]
            set area [concat [lrange $area 4 5] [lrange $area 2 3] [lrange $area 0 1]]
        }
        set r [dict create family hd library [file join $::work none.lib] pass 1 \
            gates {check2 1 check3_function 1 check3_pins 1 check3_max 1 check3_area 1} decks 0 cpu_s 0 wall_s 0 grids {} \
            check2 [dict create inv_2 $groups] \
            check3 [dict create sense {} caps {} pins {} max [dict create inv_2 $max] area $area] \
            check4 {kinds {} cells {} cell_worst {} unmatched {}}]
        set text [::wovel::libcheck::report_text [list $r]]
        lappend out [regexp -inline -line {^\| inv_2 \|.*$} $text] [regexp -inline {= \S+ \([^)]*\) to \S+ \([^)]*\)} $text] \
            [regexp -inline {worst \|error\| \S+ of the limit \([^)]*\)} $text]
    }
    list [expr {[lrange $out 0 2] eq [lrange $out 3 5]}] {*}[lrange $out 0 2]
} -result {1 {{| inv_2 | 2 | 20 | -4.50% (-4.50 ps, g2 at 0.3 ns/0.01 pF) pass | -4.50% (-4.50 ps, g1 at 0.2 ns/0.01 pF) pass | -4.50% (-4.50 ps, g1 at 0.2 ns/0.01 pF) pass | -4.50% (-4.50 ps, g2 at 0.3 ns/0.01 pF) pass |}} {{= 0.800 (inv_2 g1) to 1.050 (inv_2 g2)}} {{worst |error| 0.90 of the limit (nand2_1)}}}

# ---- the pin deck -------------------------------------------------------------------------

test libcheck-pincap.1 {reference interpolation: exact for a linear capacitor, an error outside the references} -body {
    # Guards CapFromDelay: a delay of R C ln 2 for a capacitor between the references gives C
    # back; a delay outside the references is an error naming the point, never a default.
    set r $::wovel::libcheck::r_ohm
    set refs_t [lmap c $::wovel::libcheck::refs_ff {expr {$r * $c * 1e-15 * log(2)}}]
    set c [::wovel::libcheck::CapFromDelay [expr {$r * 3.3e-15 * log(2)}] $refs_t "test pin"]
    set e [catch {::wovel::libcheck::CapFromDelay [expr {$r * 100e-15 * log(2)}] $refs_t "inv_2 pin A, rise edge"} m]
    list [format %.6g $c] $e [string match "inv_2 pin A, rise edge: 50 % delay * outside the references*" $m]
} -result {0.0033 1 1}

test libcheck-pincap.2 {pin deck on the kit's hd inv_2 and nand2_1: levels, senses, capacitances in range} -constraints kit -body {
    # Guards the deck (decks/pin_cap.sp.tmpl) and its reading: the output moves the way the
    # function says under each side state (inv_2 and nand2_1 A with B=1: negative; nand2_1 A with
    # B=0: no move), and the 50 % capacitances of the input pins lie between 1 and 6 fF (the
    # shipped values are 2.3-4.1 fF, the second method gives 1.5-3.1 fF). Fails if a level or a sense is misread or a capacitance is
    # off by a factor.
    set jobs [list [dict create family hd cell inv_2 insts {{pin A side {} load_pf 0.005}}] \
        [dict create family hd cell nand2_1 insts {{pin A side {B 1} load_pf 0.005} {pin A side {B 0} load_pf 0.005}}]]
    set r [::wovel::libcheck::run_pin_decks $jobs [file join $::work pin] 2]
    set out {}
    foreach res [dict get $r results] {
        foreach x $res {
            lappend out [::wovel::libcheck::sense_of [dict get $x after_rise] [dict get $x after_fall] 1.44] \
                [expr {[dict get $x cap_rise] > 0.001 && [dict get $x cap_rise] < 0.006}] \
                [expr {[dict get $x cap_fall] > 0.001 && [dict get $x cap_fall] < 0.006}]
        }
    }
    set out
} -result {negative_unate 1 1 negative_unate 1 1 none 1 1}


test libcheck-pincap.3 {a pin deck ngspice stops with "Timestep too small" is run again with a smaller cap, never forgiven} -constraints kit -body {
    # Guards the retry of the pin decks (the runner's rule): an ngspice stand-in first on
    # PATH stops every first-round deck with ngspice 45's message and runs the real ngspice on a
    # rerun deck (_cap90). The capacitances must equal a clean run's within 0.5 % and both logs must
    # be there. Fails
    # if the message were forgiven (the stand-in prints no values: a measurement error) or the
    # rerun never happened (the error names the deck).
    set bin [file join $::work fakebin]
    file mkdir $bin
    set real [auto_execok ngspice]
    set f [open [file join $bin ngspice] w]
    puts $f "#!/bin/sh\ncase \"\$2\" in *_cap*) exec $real \"\$@\" ;; esac\necho 'doAnalyses: TRAN:  Timestep too small; time = 4e-08, timestep = 2.5e-24: trouble with node \"p1\"'\necho 'run simulation(s) aborted'\nexit 1"
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
    set jobs [list [dict create family hd cell inv_2 insts {{pin A side {} load_pf 0.005}}]]
    set clean [::wovel::libcheck::run_pin_decks $jobs [file join $::work pin_clean] 1]
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    try {
        set again [::wovel::libcheck::run_pin_decks $jobs [file join $::work pin_retry] 1]
    } finally {
        set ::env(PATH) $path
    }
    # A 10 % smaller cap moves the numbers only in their last digits.
    set same 1
    foreach a [lindex [dict get $again results] 0] c [lindex [dict get $clean results] 0] {
        foreach k {cap_rise cap_fall} { if {abs([dict get $a $k] / [dict get $c $k] - 1) > 0.005} { set same 0 } }
    }
    list $same \
        [file exists [file join $::work pin_retry pin decks pin_hd_inv_2.log]] \
        [file exists [file join $::work pin_retry pin decks pin_hd_inv_2_cap90.log]]
} -result {1 1 1}

cleanupTests
