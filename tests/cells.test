# Guards the cells layer (issue 7): the C++ Liberty reader, read_cells/family_cells, the cell-LEF
# macros and the pair check. It fails when a driver or mapping cell goes missing from a library's
# Liberty, netlist or LEF, when a pin's direction disagrees between the views (or a planted
# disagreement goes unreported), when a cell one library lacks is not named, when an unknown
# library is accepted, when a Liberty syntax error loses its FILE:LINE, or when the timing arcs
# issue 8 and ::wovel::arcs rely on (related_pin, timing_sense, when, complete tables) change.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set libdir [file join $here cases liberty]
set wovel [file join $root bin wovel]
source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll}
set kit [testConstraint kit]

set nine [concat $::wovel::config::drivers $::wovel::config::mapping_cells]

# ---- the pair check on the kit ----------------------------------------------------------------
# Fails when any of the nine cells lacks a view in either library, or any view disagrees.
test cells-pair.1 {the nine cells pass the pair check in hd and hdll} -constraints kit -body {
    set r [::wovel::cells::pair_check]
    set found {}
    foreach row [dict get $r rows] {
        lappend found [dict get $row liberty][dict get $row netlist][dict get $row lef]
    }
    list [dict get $r ok] [dict get $r problems] [llength [dict get $r rows]] [lsort -unique $found] \
        [dict get $r cells] [dict get $r pairs]
} -result [list 1 0 18 111 $nine {}]

# Fails when the netlist's structural directions or the LEF's disagree on any pin, or when a pin
# goes missing from either (pin counts per cell are the kit's: inputs + 4 supplies + 1 output).
test cells-pair.2 {netlist and LEF directions agree on every pin of the nine cells} -constraints kit -body {
    set r [::wovel::cells::pair_check]
    set bad {}
    set counts {}
    set roles {}
    foreach row [dict get $r rows] {
        set n 0
        dict for {p e} [dict get $row pins] {
            incr n
            if {[dict get $e netlist] ne [dict get $e lef] || [dict get $e netlist] eq ""} {
                lappend bad "[dict get $row lib] [dict get $row cell] $p"
            }
            dict set roles [dict get $e netlist] 1
        }
        if {[dict get $row lib] eq "hd"} { lappend counts $n }
    }
    list $bad $counts [lsort [dict keys $roles]]
} -result {{} {6 6 8 8 7 8 6 7 7} {ground input output power}}

# Fails when a cell that exists in hd only is not named as a missing pair.
test cells-pair.3 {a real hd cell that hdll lacks is reported missing by name} -constraints kit -body {
    set r [::wovel::cells::pair_check -cells {a2111o_1 inv_2}]
    set hdll [lindex [dict get $r rows] 2]
    list [dict get $r ok] [dict get $r pairs] [dict get $hdll cell] [dict get $hdll problems]
} -result {0 {{missing pair: a2111o_1 is in hd but not in hdll}} a2111o_1 {{not in the Liberty} {not in the netlist} {not in the LEF}}}

# Fails when an unknown library is accepted or the message does not name the known ones.
test cells-pair.4 {-lib nokit is an error naming the known libraries} -body {
    list [catch {::wovel::cells::pair_check -lib nokit} msg opts] $msg [dict get $opts -errorcode]
} -result {1 {unknown library "nokit": known libraries are hd, hdll} {WOVEL CELLS LIBRARY}}

# Fails when a Liberty pin direction flipped in a fixture is not reported on that pin.
test cells-pair.5 {a planted Liberty direction mismatch is reported on its pin} -constraints kit -body {
    set r [::wovel::cells::pair_check -lib hd -cells inv_2 -liberty [list hd [file join $libdir flipped_inv_2.lib]]]
    set row [lindex [dict get $r rows] 0]
    list [dict get $r ok] [dict get $row problems] [dict get $row pins A]
} -result {0 {{pin A: Liberty output, netlist input} {pin A: Liberty output, LEF input}} {netlist input lef input liberty output}}

# Fails when hdll's CDL *.PININFO is not read (its signal pins cross-checked, its supplies noted).
test cells-pair.6 {hdll CDL PININFO: signals agree, supplies marked I are a note} -constraints kit -body {
    set r [::wovel::cells::pair_check -lib hdll -cells mux2_1]
    set row [lindex [dict get $r rows] 0]
    set pi {}
    dict for {p e} [dict get $row pins] { lappend pi $p [dict get $e pininfo] }
    list [dict get $r ok] $pi [dict get $row notes]
} -result {1 {A0 I A1 I S I VGND I VNB I VPB I VPWR I X O} {{CDL PININFO marks supply pins I: VGND, VNB, VPB, VPWR}}}

# ---- bin/wovel cells ------------------------------------------------------------------------
# Fails when the command's exit code, table, JSON file or usage text changes meaning.
test cells-cli.1 {wovel cells: table, JSON written, exit 0; missing pair exit 1; nokit; --help} -constraints kit -body {
    set dir [makeDirectory cells_cli]
    set js [file join $dir sub pair.json]
    set rc0 [catch {exec $wovel cells -cells {inv_2 nor2_1} -json $js} out0]
    set f [open $js]
    set d [::json::json2dict [read $f]]
    close $f
    set rc1 [catch {exec $wovel cells -cells a2111o_1 2>@1} out1]
    set rc2 [catch {exec $wovel cells -lib nokit} out2]
    set help [exec $wovel cells --help]
    list $rc0 [regexp {pair check: ok \(2 cells, hd, hdll\)} $out0] [dict get $d ok] \
        [llength [dict get $d rows]] [dict get [lindex [dict get $d rows] 0] pins Y lef] \
        [glob -nocomplain -tails -directory [file join $dir sub] .*tmp*] \
        $rc1 [regexp -line {^MISSING missing pair: a2111o_1 is in hd but not in hdll$} $out1] \
        $rc2 [string match {*wovel: unknown library "nokit": known libraries are hd, hdll*} $out2] \
        [string match {*wovel cells ?-lib hd|hdll? ?-cells LIST? ?-json FILE?*} $help]
} -result {0 1 true 4 output {} 1 1 1 1 1}

# ---- Liberty cells and timing arcs ------------------------------------------------------------
# Fails when xor2_1's four arcs (two senses per input, no when) or its tables lose a part.
test cells-lib.1 {read_cells: hd xor2_1 timing groups, senses, complete tables} -constraints kit -body {
    set c [dict get [::wovel::liberty::family_cells hd xor2_1] sky130_fd_sc_hd__xor2_1]
    set x [dict get $c pins X]
    set arcs {}
    foreach t [dict get $x timing] {
        lappend arcs [list [dict get $t related_pin] [dict get $t timing_sense] [dict get $t timing_type] \
            [dict exists $t when] [lsort [dict keys [dict get $t tables]]]]
    }
    set cr [dict get [lindex [dict get $x timing] 0] tables cell_rise]
    list [dict get $c area] [dict get $x direction] [dict get $x function] $arcs \
        [dict get $cr template] [llength [dict get $cr index_1]] [llength [dict get $cr index_2]] \
        [llength [dict get $cr values]] [llength [lindex [dict get $cr values] 6]] \
        [string is double -strict [lindex [dict get $cr values] 6 6]] \
        [dict get $c pins A direction] [dict get $c pins A capacitance] [dict get $c pg_pins VPB pg_type]
} -result {8.7584 output {(A&!B) | (!A&B)} {{A positive_unate combinational 0 {cell_fall cell_rise fall_transition rise_transition}} {A negative_unate combinational 0 {cell_fall cell_rise fall_transition rise_transition}} {B positive_unate combinational 0 {cell_fall cell_rise fall_transition rise_transition}} {B negative_unate combinational 0 {cell_fall cell_rise fall_transition rise_transition}}} del_1_7_7 7 7 7 7 1 input 0.003893 nwell}

# Fails when hdll's gzip Liberty is misread or the state-dependent arcs lose their `when`.
test cells-lib.2 {read_cells: hdll mux2_1 arcs with when (gzip Liberty)} -constraints kit -body {
    set c [dict get [::wovel::liberty::family_cells hdll sky130_fd_sc_hdll__mux2_1] sky130_fd_sc_hdll__mux2_1]
    set arcs {}
    foreach t [dict get $c pins X timing] {
        lappend arcs [list [dict get $t related_pin] [dict get $t timing_sense] [dict get $t when]]
    }
    list [dict get $c pins X function] $arcs [lsort [dict keys [dict get $c pins]]]
} -result {{(A0&!S) | (A1&S)} {{A0 positive_unate (!A1&!S)} {A0 positive_unate (A1&!S)} {A1 positive_unate (!A0&S)} {A1 positive_unate (A0&S)} {S positive_unate (!A0&A1)} {S negative_unate (A0&!A1)}} {A0 A1 S X}}

# Fails when family_cells re-reads cells it has or drops a cell's data on a second call.
test cells-lib.3 {family_cells: cached, full and short names, absent cells left out} -constraints kit -body {
    set a [::wovel::liberty::family_cells hd {inv_2 a2111o_1 no_such_cell}]
    set t0 [clock microseconds]
    set b [::wovel::liberty::family_cells hd {sky130_fd_sc_hd__inv_2 no_such_cell}]
    set dt [expr {[clock microseconds] - $t0}]
    list [dict keys $a] [expr {[dict get $a sky130_fd_sc_hd__inv_2] eq [dict get $b sky130_fd_sc_hd__inv_2]}] \
        [expr {$dt < 5000}] [catch {::wovel::liberty::family_cells nokit inv_2} m] $m
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__a2111o_1} 1 1 1 {unknown library "nokit": known libraries are hd, hdll}}

# ---- the generic reader on hand-written fixtures --------------------------------------------
# Fails when comments, continuations, multi-line strings, a '{' on the next line, a missing ';'
# or the skipping of unselected cells (braces inside strings and comments) are misread.
test cells-reader.1 {generic syntax: groups, attributes in order, lines, skipped cells} -body {
    set g [::wovelkern::read_liberty [file join $libdir good.lib] -cells c1]
    set groups {}
    foreach s [dict get $g groups] { lappend groups [list [dict get $s type] [dict get $s args] [dict get $s line]] }
    set c [dict get [::wovel::liberty::read_cells [file join $libdir good.lib] {c1 skip_me}] c1]
    set t [lindex [dict get $c pins Y timing] 0]
    list [dict get $g type] [dict get $g args] [dict get $g attributes] $groups \
        [dict get $c area] [dict keys [dict get $c pins]] $t
} -result {library good {{capacitive_load_unit complex {1 pf} 4} {comment simple {{two lines}} 5} {define complex {clk_width library string} 7}} {{lu_table_template t2 8} {cell c1 13}} 2.5 {A B Y} {related_pin A timing_sense negative_unate when B tables {cell_rise {template t2 index_1 {0.1 0.2} index_2 {0.01 0.02} values {{1.0 2.0} {3.0 0.4}}} cell_fall {template scalar values 0.5}}}}

# Fails when a syntax error loses its FILE:LINE or names the wrong line.
set badcases [list \
    bad_comment.lib     "3: comment '/*' is never closed" \
    bad_string.lib      "4: quoted string is never closed" \
    bad_two_values.lib  "3: attribute 'area': expected ';', found '2.0 ;'" \
    bad_truncated.lib   "6: end of file inside group 'pin (A)' opened at line 4" \
    bad_no_value.lib    "3: attribute 'area' has no value" \
    bad_extra_brace.lib "4: text after the library group: '\}'" \
    bad_number.lib      "4: capacitance: '0.0x1' is not a number" \
    bad_statement.lib   "3: attribute 'pin (...)': expected ';', found 'direction : input ;'" \
    bad_comma.lib       "3: 'index_1 (...)': a value is missing after ','" \
    bad_no_library.lib  "1: expected 'library (NAME) \{', found 'cell (x) \{'" \
]
foreach {file want} $badcases {
    test cells-reader-$file "Liberty syntax error in $file names FILE:LINE" -body {
        set path [file join $libdir $file]
        list [catch {::wovel::liberty::read_cells $path x} msg opts] $msg [lrange [dict get $opts -errorcode] 0 1]
    } -result [list 1 "[file join $libdir $file]:$want" {WOVEL LIBERTY}]
}

# Fails when an error inside a cell the reader skips goes unseen (the brace count must still see
# the truncated group) or when the header-only mode reads past the first cell.
test cells-reader.2 {skipped cells still end cleanly; header-only stops at the first cell} -body {
    set path [file join $libdir bad_truncated.lib]
    list [catch {::wovelkern::read_liberty $path -cells other} msg] $msg \
        [dict get [::wovelkern::read_liberty $path -header 1] groups]
} -result [list 1 "[file join $libdir bad_truncated.lib]:6: end of file inside group 'cell (x)' opened at line 2" {}]

# Fails when the header-only guess (a `cell (` at a line start) is fooled by a comment past the
# first 1 MB block: the reader must fall back to the whole file, gzip or not.
test cells-reader.3 {header-only: a "cell (" inside a long comment, gzip} -body {
    set dir [makeDirectory cells_hdr]
    set path [file join $dir long.lib.gz]
    set f [open $path wb]
    zlib push gzip $f
    puts $f "library (long) \{\n  /* a comment holding\n  cell (fake) \{\n[string repeat "padding padding padding\n" 100000]  */"
    puts $f "  time_unit : \"1ns\" ;\n  cell (real) \{ area : 1 ; \}\n\}"
    close $f
    set g [::wovelkern::read_liberty $path -header 1]
    list [dict get $g attributes] [dict get $g groups]
} -result {{{time_unit simple 1ns 100005}} {}}

cleanupTests
