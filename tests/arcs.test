# Guards cell functions and timing arcs from the project's own DC runs (tcl/wovel/arcs.tcl,
# decks/dc_truth.sp.tmpl, `bin/wovel arcs`): the Liberty expression parser, the minimal sum of
# products, the arcs derived from a truth table, the comparison with the shipped Liberty of both
# libraries (functions by truth table, arc senses and whens), the level classification of a DC
# run, the run-folder cache and the command line. It fails when a derived function or arc
# disagrees with a shipped library, when a planted fault (a flipped truth-table row, a swapped
# arc sense, a shipped when on a state the output does not follow, a mid-rail or missing level)
# is not reported on its cell and pin, or when a rerun simulates again.
# Kit tests need $PDK_ROOT with the sky130 files and ngspice on PATH; without them each fails
# naming what is missing (constraint kit, tests/needs.tcl).
# Run: tclsh tests/all.tcl arcs  (about 10 s: 18 DC runs, 2 at a time)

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
testConstraint shell [expr {[auto_execok sh] ne ""}]

# all.tcl runs this file in its own scratch folder: the run folders and the test's files land in
# one folder there.
set ::work [file join [pwd] arcs_work]
file mkdir $::work
cd $::work
set ::rundir [file join $::work run]
set ::workers 2
set ::nine $::wovel::arcs::cells

# Arc counts per cell (each library): one per input pin and side state the output follows.
set ::counts {inv_2 1 buf_8 1 nand3_1 3 o21ai_1 5 xor2_1 4 mux2_1 6 clkbuf_4 1 nand2_1 2 nor2_1 2}

# The check of both libraries, run once (its DC runs are cached in $::rundir for the rerun test).
if {[testConstraint kit]} {
    set ::t0 [clock milliseconds]
    foreach fam $::wovel::config::families {
        set ::chk($fam) [::wovel::arcs::check $fam -rundir $::rundir -workers $::workers]
    }
    set ::first_runs $::wovel::arcs::runs
    puts "arcs: 18 DC runs and both comparisons in [expr {[clock milliseconds] - $::t0}] ms"
}

# A truth table dict as the runs give it, for the pure tests.
proc table {cell inputs output values {family hd}} {
    dict create family $family cell [::wovel::bench::cell_name $family $cell] inputs $inputs \
        output $output vdd 1.44 values $values volts {} margin 0 deck none cached 0
}
# Flip row R of a table.
proc flip {tt r} {
    set v [dict get $tt values]
    lset v $r [expr {![lindex $v $r]}]
    dict set tt values $v
    return $tt
}

# ---- Liberty expressions ------------------------------------------------------------------

test arcs-expr.1 {every operator of a Liberty function and their precedence} -body {
    # Guards parse_expr/eval: ! and ' invert, ^ binds tighter than AND (& * juxtaposition),
    # which binds tighter than OR (| +). Fails if an operator is misread or mis-ranked.
    set out {}
    foreach e {{(!A) | (!B)} {A' + B'} {A*B} {A B} {A(B+C)} {A'B} {A^B C} {A | B ^ C} {!(A&B)|C}
               {A ^ B ^ C} {0} {1} {A & 1} {!!A}} {
        lappend out [::wovel::arcs::expr_table $e {A B C}]
    }
    join $out \n
} -result [join {
    {1 1 1 1 1 1 0 0} {1 1 1 1 1 1 0 0} {0 0 0 0 0 0 1 1} {0 0 0 0 0 0 1 1} {0 0 0 0 0 1 1 1}
    {0 0 1 1 0 0 0 0} {0 0 0 1 0 1 0 0} {0 1 1 0 1 1 1 1} {1 1 1 1 1 1 0 1} {0 1 1 0 1 0 0 1}
    {0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1} {0 0 0 0 1 1 1 1} {0 0 0 0 1 1 1 1}} \n]

test arcs-expr.2 {malformed expressions and unknown pins are errors naming the expression} -body {
    # Guards the parser's error paths: an expression that cannot be read must never evaluate
    # to some table. Fails if any of these returns a value.
    set out {}
    foreach e {{} {A &} {(A | B} {A | B)} {A 2} {A % B} {Z & A}} {
        catch {::wovel::arcs::expr_table $e {A B}} m
        lappend out $m
    }
    join $out \n
} -match glob -result [join {
    {*"": empty expression} {*"A &": ends where an operand*} {*"(A | B": missing ")"}
    {*"A | B)": unexpected ")"} {*"A 2": constant "2"*} {*"A % B": unexpected character "%"}
    {*names "Z", not one of the pins A B}} \n]

# ---- functions from truth tables ----------------------------------------------------------

test arcs-sop.1 {minimal sums of products, written as the shipped libraries write them} -body {
    # Guards sop: prime implicants, the smallest cover, literal and term order. Fails if a
    # cover is not minimal or the order is not deterministic (these are the shipped strings).
    list [::wovel::arcs::sop {1 1 1 1 1 1 1 0} {A B C}] \
         [::wovel::arcs::sop {1 1 1 0 1 0 1 0} {A1 A2 B1}] \
         [::wovel::arcs::sop {0 1 1 0} {A B}] \
         [::wovel::arcs::sop {0 0 0 1 1 0 1 1} {A0 A1 S}] \
         [::wovel::arcs::sop {1 0 0 0} {A B}] \
         [::wovel::arcs::sop {0 0} {A}] [::wovel::arcs::sop {1 1} {A}]
} -result {{(!A) | (!B) | (!C)} {(!A1&!A2) | (!B1)} {(A&!B) | (!A&B)} {(A0&!S) | (A1&S)} (!A&!B) 0 1}

test arcs-sop.2 {every 3-input function: the derived expression gives back its table} -body {
    # Guards sop against the parser on all 256 functions of 3 inputs. Fails on any function
    # whose written expression evaluates to another table.
    set bad {}
    for {set f 0} {$f < 256} {incr f} {
        set vals [lmap k {0 1 2 3 4 5 6 7} {expr {($f >> $k) & 1}}]
        set e [::wovel::arcs::sop $vals {A B C}]
        if {[::wovel::arcs::expr_table $e {A B C}] ne $vals} { lappend bad "$vals -> $e" }
    }
    set bad
} -result {}

# ---- arcs from truth tables ---------------------------------------------------------------

test arcs-derive.1 {arcs of a mux: keys, order, senses, side states, whens, pin senses} -body {
    # Guards table_arcs: exactly the keys pin out sense side when pin_sense, pins in order,
    # side states in binary order. Fails if an arc is missing, extra, or mislabelled.
    ::wovel::arcs::table_arcs [table mux2_1 {A0 A1 S} X {0 0 0 1 1 0 1 1}]
} -result [list \
    {pin A0 out X sense positive_unate side {A1 0 S 0} when !A1&!S pin_sense positive_unate} \
    {pin A0 out X sense positive_unate side {A1 1 S 0} when A1&!S pin_sense positive_unate} \
    {pin A1 out X sense positive_unate side {A0 0 S 1} when !A0&S pin_sense positive_unate} \
    {pin A1 out X sense positive_unate side {A0 1 S 1} when A0&S pin_sense positive_unate} \
    {pin S out X sense positive_unate side {A0 0 A1 1} when !A0&A1 pin_sense non_unate} \
    {pin S out X sense negative_unate side {A0 1 A1 0} when A0&!A1 pin_sense non_unate}]

test arcs-derive.2 {a one-input cell has one arc without when; a pin the output ignores none} -body {
    # Guards the edges of table_arcs. Fails if an inverter gets a when or an unused pin an arc.
    list [::wovel::arcs::table_arcs [table inv_2 A Y {1 0}]] \
         [::wovel::arcs::table_arcs [table nand2_1 {A B} Y {1 1 0 0}]]
} -result {{{pin A out Y sense negative_unate side {} when {} pin_sense negative_unate}} {{pin A out Y sense negative_unate side {B 0} when !B pin_sense negative_unate} {pin A out Y sense negative_unate side {B 1} when B pin_sense negative_unate}}}

# ---- the nine cells against both shipped libraries ----------------------------------------

test arcs-pins.1 {inputs and output found structurally, output named Y or X, both libraries} -constraints kit -body {
    # Guards pins: inputs reach only gates, the output only drains and sources. Fails if a pin
    # is misclassified or the pin order differs from the subckt.
    set out {}
    foreach fam {hd hdll} {
        foreach c $::nine { lappend out "$fam $c [::wovel::arcs::pins $fam $c]" }
    }
    lsort -unique [lmap l $out {lrange $l 1 end}]
} -result {{buf_8 inputs A output X} {clkbuf_4 inputs A output X} {inv_2 inputs A output Y} {mux2_1 inputs {A0 A1 S} output X} {nand2_1 inputs {A B} output Y} {nand3_1 inputs {A B C} output Y} {nor2_1 inputs {A B} output Y} {o21ai_1 inputs {A1 A2 B1} output Y} {xor2_1 inputs {A B} output X}}

test arcs-function.1 {derived functions of the nine cells equal both shipped functions by truth table} -constraints kit -body {
    # Guards the DC truth tables and the function comparison: every cell of each library
    # against the function of both shipped libraries. Fails with the cell, library and vector
    # of any difference, or if the derived expression does not give back the DC table.
    set out {}
    foreach fam {hd hdll} {
        dict for {name c} [dict get $::chk($fam) cells] {
            set tt [dict get $c table]
            foreach lib {hd hdll} {
                set ship [::wovel::arcs::shipped $lib [string range $name [string first __ $name]+2 end]]
                lappend out {*}[::wovel::arcs::compare_function $tt $ship]
            }
            if {[::wovel::arcs::expr_table [dict get $c function] [dict get $tt inputs]] ne [dict get $tt values]} {
                lappend out "$name: derived function does not give back the table"
            }
        }
    }
    set out
} -result {}

test arcs-function.2 {the derived functions, as found} -constraints kit -body {
    # Guards the written form (what issue 8's Liberty writer will use). Fails if a function
    # changes or hd and hdll disagree.
    set out {}
    foreach c $::nine {
        set f [lmap fam {hd hdll} {::wovel::arcs::function $fam $c}]
        lappend out $c [lsort -unique $f]
    }
    set out
} -result {inv_2 (!A) buf_8 (A) nand3_1 {{(!A) | (!B) | (!C)}} o21ai_1 {{(!A1&!A2) | (!B1)}} xor2_1 {{(A&!B) | (!A&B)}} mux2_1 {{(A0&!S) | (A1&S)}} clkbuf_4 (A) nand2_1 {{(!A) | (!B)}} nor2_1 (!A&!B)}

test arcs-arcs.1 {arcs of the nine cells agree with both shipped libraries; arc counts} -constraints kit -body {
    # Guards compare_arcs on the real cells: senses per pin (hd), sense per when (hdll), every
    # arc characterised by hdll's whens. Fails with the cell, library and pin of a difference.
    set out {}
    set n {}
    foreach fam {hd hdll} {
        dict for {name c} [dict get $::chk($fam) cells] {
            lappend out {*}[dict get $c problems]
            dict set n [string range $name [string first __ $name]+2 end] $fam [llength [dict get $c arcs]]
        }
        if {![dict get $::chk($fam) ok]} { lappend out "$fam not ok" }
    }
    set counts {}
    dict for {c d} $n {
        if {[dict get $d hd] != [dict get $d hdll]} { lappend out "$c: hd and hdll arc counts differ" }
        lappend counts $c [dict get $d hd]
    }
    list $out $counts
} -result [list {} $::counts]

test arcs-arcs.2 {the API: arcs and function of a cell come from the cache, same as the check} -constraints kit -body {
    # Guards ::wovel::arcs::arcs/function/truth_table. Fails if they differ from the check.
    set runs $::wovel::arcs::runs
    set a [::wovel::arcs::arcs hdll xor2_1]
    list [expr {$a eq [dict get $::chk(hdll) cells sky130_fd_sc_hdll__xor2_1 arcs]}] \
         [lmap x $a {dict keys $x}] [expr {$::wovel::arcs::runs - $runs}]
} -result {1 {{pin out sense side when pin_sense} {pin out sense side when pin_sense} {pin out sense side when pin_sense} {pin out sense side when pin_sense}} 0}

test arcs-levels.1 {DC levels sit at their rails} -constraints kit -body {
    # Guards the classification margins: an unloaded static output must be within 1 mV of its
    # rail. Fails if a level drifts (a wrong body tie or supply would show here first).
    set worst 0
    foreach fam {hd hdll} {
        dict for {name c} [dict get $::chk($fam) cells] {
            set worst [expr {max($worst, [dict get $c table margin])}]
        }
    }
    expr {$worst < 1e-3}
} -result 1

test arcs-levels.2 {the worst level is the one farthest from its rail, whichever row and rail it is} -constraints kit -body {
    # Guards the margin read_table returns (the "worst level" of the arcs report, judged by
    # arcs-levels.1): hd nand2_1's four DC rows with one level 10 mV off its rail among levels
    # 0.1-2 mV off, that row moved to another place, and a low level 20 mV off among high ones.
    # Fails if the margin is the nearest level's, the first or the last row's.
    set out {}
    foreach levels {
        {00 1.4395 01 1.43 10 1.4399 11 0.002}
        {00 1.43 01 1.4395 10 1.4399 11 0.002}
        {00 1.4395 01 1.4399 10 1.4390 11 0.02}
    } {
        set text [join [lmap {bits v} $levels {string cat "v(o_$bits) = " $v}] \n]\nWOVEL_END\n
        lappend out [format %.4g [dict get [::wovel::arcs::read_table hd nand2_1 $text 0 levels.sp] margin]]
    }
    set out
} -result {0.01 0.01 0.02}

# ---- planted faults -----------------------------------------------------------------------

test arcs-fault.1 {a flipped truth-table row changes the function and fails on that cell, both libraries} -constraints kit -body {
    # Guards compare_function with one row of hd nand2_1 flipped (A=0 B=0 -> 0). Fails if the
    # function stays the same or the mismatch does not name the cell, library, output and vector.
    set tt [dict get $::chk(hd) cells sky130_fd_sc_hd__nand2_1 table]
    set bad [flip $tt 0]
    set out [list [::wovel::arcs::table_function $bad]]
    foreach lib {hd hdll} {
        lappend out [::wovel::arcs::compare_function $bad [::wovel::arcs::shipped $lib nand2_1]]
    }
    lappend out [::wovel::arcs::compare_function $tt [::wovel::arcs::shipped hdll nand2_1]]
    join $out \n
} -match glob -result [join {
    {(A&!B) | (!A&B)}
    {{cell sky130_fd_sc_hd__nand2_1 (hd DC) against the hd Liberty, output Y: function (A&!B) | (!A&B) differs from shipped "(!A) | (!B)" at A=0 B=0 -> Y=0 (shipped 1)}}
    {{cell sky130_fd_sc_hd__nand2_1 (hd DC) against the hdll Liberty, output Y:*at A=0 B=0 -> Y=0 (shipped 1)}}
    {}} \n]

test arcs-fault.2 {a flipped row of every cell is caught on that cell} -constraints kit -body {
    # Guards that no row of any of the nine cells can flip unnoticed (each library's table
    # against its own Liberty). Fails naming the cell and row that passed.
    set missed {}
    foreach fam {hd hdll} {
        dict for {name c} [dict get $::chk($fam) cells] {
            set tt [dict get $c table]
            set ship [::wovel::arcs::shipped $fam [string range $name [string first __ $name]+2 end]]
            for {set r 0} {$r < [llength [dict get $tt values]]} {incr r} {
                set p [::wovel::arcs::compare_function [flip $tt $r] $ship]
                if {[llength $p] != 1 || ![string match "cell $name *" [lindex $p 0]]} { lappend missed "$name row $r" }
            }
        }
    }
    set missed
} -result {}

test arcs-fault.3 {a swapped sense on one arc is caught on that arc, hd and hdll} -constraints kit -body {
    # Guards compare_arcs: hd xor2_1's arc A when !B made negative (hd ships no when: the sense
    # set of pin A breaks) and hdll nand3_1's arc B made positive (hdll's when names the arc).
    # Fails if either passes or the message lacks the cell, library and pin (and when).
    set out {}
    foreach {fam cell k} {hd xor2_1 0 hdll nand3_1 1} {
        set name [::wovel::bench::cell_name $fam $cell]
        set arcs [dict get $::chk($fam) cells $name arcs]
        set a [lindex $arcs $k]
        dict set a sense [expr {[dict get $a sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        lset arcs $k $a
        set inputs [dict get $::chk($fam) cells $name table inputs]
        lappend out [::wovel::arcs::compare_arcs $arcs $inputs [::wovel::arcs::shipped $fam $cell]]
    }
    join $out \n
} -result [join {
    {{cell sky130_fd_sc_hd__xor2_1 against the hd Liberty, pin A: arc senses {negative_unate}, shipped {negative_unate positive_unate}}}
    {{cell sky130_fd_sc_hdll__nand3_1 against the hdll Liberty, pin B, arc when "A&C": sense positive_unate, shipped negative_unate (when "(A&C)")} {cell sky130_fd_sc_hdll__nand3_1 against the hdll Liberty, pin B: arc senses {positive_unate}, shipped {negative_unate}}}} \n]

test arcs-fault.4 {shipped groups that name a dead state, leave an arc out, or lack a pin fail} -constraints kit -body {
    # Guards rules 1, 3 and 4 of compare_arcs with planted shipped groups on hdll nor2_1: a
    # when on a state where the output ignores the pin, an arc without a group, a pin without
    # groups, a when that depends on its own pin. Fails if any of them passes.
    set ship [::wovel::arcs::shipped hdll nor2_1]
    set arcs [dict get $::chk(hdll) cells sky130_fd_sc_hdll__nor2_1 arcs]
    set out {}
    set s $ship
    dict set s timing [list {related_pin A timing_sense negative_unate when B} {related_pin B timing_sense negative_unate when !A}]
    lappend out [::wovel::arcs::compare_arcs $arcs {A B} $s]
    dict set s timing [list {related_pin B timing_sense negative_unate when !A}]
    lappend out [::wovel::arcs::compare_arcs $arcs {A B} $s]
    dict set s timing [list {related_pin A timing_sense negative_unate when A&!B} {related_pin B timing_sense negative_unate when !A}]
    lappend out [::wovel::arcs::compare_arcs $arcs {A B} $s]
    join $out \n
} -result [join {
    {{cell sky130_fd_sc_hdll__nor2_1 against the hdll Liberty, pin A: arc(s) with no shipped group: when "!B"} {cell sky130_fd_sc_hdll__nor2_1 against the hdll Liberty, pin A: shipped when "B" names B=1, where the output does not follow A}}
    {{cell sky130_fd_sc_hdll__nor2_1 against the hdll Liberty, pin A: no shipped timing group for an input the output follows}}
    {{cell sky130_fd_sc_hdll__nor2_1 against the hdll Liberty, pin A: arc(s) with no shipped group: when "!B"} {cell sky130_fd_sc_hdll__nor2_1 against the hdll Liberty, pin A: shipped when "A&!B" depends on A itself}}} \n]

# A stand-in ngspice: prints the levels given in its environment, as ngspice prints an .op.
proc fake_ngspice {name lines} {
    set path [file join [pwd] $name]
    set ch [open $path w]
    puts $ch "#!/bin/sh"
    foreach l $lines { puts $ch "echo '$l'" }
    close $ch
    file attributes $path -permissions 0755
    return $path
}

test arcs-fault.5 {a mid-rail level or a missing level fails the run naming cell, library, vector} -constraints {kit shell} -body {
    # Guards read_table through a full run with a stand-in ngspice (hd inv_2): 0.7 V on A=1 is
    # neither class, a missing v(o_1) is a failed run, not a default. Fails if a table results.
    ::wovel::arcs::forget
    set out {}
    foreach {tag lines} {
        mid {{v(o_0) = 1.44} {v(o_1) = 0.7} WOVEL_END}
        missing {{v(o_0) = 1.44} WOVEL_END}
    } {
        set prog [fake_ngspice fake_$tag $lines]
        catch {::wovel::arcs::truth_table hd inv_2 -rundir [file join [pwd] fake_$tag.run] -ngspice $prog} m
        lappend out [lindex [split $m \n] 1]
    }
    ::wovel::arcs::forget
    join $out \n
} -match glob -result [join {
    {sky130_fd_sc_hd__inv_2 (hd), deck */hd__inv_2.sp: input A=1: output Y at 0.7 V, neither >= 90.0 % nor <= 10.0 % of 1.44 V}
    {sky130_fd_sc_hd__inv_2 (hd), deck */hd__inv_2.sp: input A=1: no output level printed}} \n]

test arcs-nokit.1 {an unknown library is an error, in the API and on the command line} -constraints shell -body {
    # Guards CheckFamily and bin/wovel arcs: `nokit` must be refused, never simulated. Fails if
    # either accepts it or the message does not name it.
    set out {}
    foreach cmd {truth_table function arcs check} {
        catch {::wovel::arcs::$cmd nokit inv_2} m
        lappend out $m
    }
    lappend out [catch {exec [file join $::root bin wovel] arcs -lib nokit 2>@1} m] $m
    join $out \n
} -result [join {
    {unknown library "nokit": expected one of hd, hdll}
    {unknown library "nokit": expected one of hd, hdll}
    {unknown library "nokit": expected one of hd, hdll}
    {unknown library "nokit": expected one of hd, hdll}
    1
    {wovel: unknown library "nokit": expected one of hd, hdll
child process exited abnormally}} \n]

# ---- cache and command line ---------------------------------------------------------------

test arcs-cache.1 {a rerun with the same deck text uses the run folder: no ngspice run} -constraints kit -body {
    # Guards the run-folder cache: the process cache cleared, both libraries rerun in the same
    # folder start no ngspice and report every table cached; then one deck edited is simulated
    # again (only that one). Fails if the rerun simulates, or an edited deck is trusted.
    ::wovel::arcs::forget
    set runs $::wovel::arcs::runs
    set cached {}
    foreach fam {hd hdll} {
        set again_chk [::wovel::arcs::check $fam -rundir $::rundir -workers $::workers]
        dict for {name c} [dict get $again_chk cells] {
            lappend cached [dict get $c table cached]
            foreach k {values volts} {
                if {[dict get $c table $k] ne [dict get $::chk($fam) cells $name table $k]} {
                    lappend cached "$name $k differ"
                }
            }
        }
    }
    set again [expr {$::wovel::arcs::runs - $runs}]
    set deck [file join $::rundir decks hd__nor2_1.sp]
    set ch [open $deck a]; puts $ch "* edited"; close $ch
    ::wovel::arcs::forget
    set tt [::wovel::arcs::truth_table hd nor2_1 -rundir $::rundir]
    list $again [lsort -unique $cached] [expr {$::wovel::arcs::runs - $runs}] [dict get $tt cached] \
        [dict get $tt values]
} -result {0 1 1 0 {1 0 0 0}}

test arcs-cache.2 {a new process rerunning in the same folder needs no ngspice} -constraints {kit shell} -body {
    # Guards the cache across processes: bin/wovel arcs on the same run folder, with an
    # `ngspice` first on PATH that leaves a mark and fails, must still give every table from the
    # folder. Fails if it starts ngspice (the mark, and a failed run).
    file mkdir fakebin
    set mark [file join [pwd] ngspice_started]
    set ch [open fakebin/ngspice w]
    puts $ch "#!/bin/sh\ntouch '$mark'\nexit 1"
    close $ch
    file attributes fakebin/ngspice -permissions 0755
    set r [catch {exec env PATH=[file join [pwd] fakebin]:$::env(PATH) \
                      [file join $::root bin wovel] arcs -rundir $::rundir -json arcs.json} m]
    package require json
    set ch [open arcs.json]; set d [::json::json2dict [read $ch]]; close $ch
    set cached {}
    foreach lib [dict get $d libraries] {
        foreach c [dict get $lib cells] { lappend cached [dict get $c cached] }
    }
    list $r [file exists $mark] [llength $cached] [lsort -unique $cached] \
        [regexp -all -line {^  verdict  function and arcs agree} $m]
} -result {0 0 18 true 18}

test arcs-cli.1 {bin/wovel arcs prints tables, functions, arcs and verdicts; --help} -constraints {kit shell} -body {
    # Guards the command: per cell the table summary, function, shipped functions, arcs and
    # comparison, exit 0 when all agree, and the usage text. Fails on a missing section.
    set m [exec [file join $::root bin wovel] arcs -lib hdll -cells {mux2_1} -rundir $::rundir]
    set h [exec [file join $::root bin wovel] arcs --help]
    list [regexp -all -line {^  arc } $m] [regexp {function X = \(A0&!S\) \| \(A1&S\)} $m] \
        [regexp -all -line {^  shipped  (hd|hdll): .* -> same$} $m] \
        [regexp {hdll: 1 cell\(s\).*all agree} $m] [regexp {wovel arcs \?-lib hd\|hdll\?} $h]
} -result {6 1 2 1 1}

cleanupTests
