# Cell functions and timing arcs from the project's own DC runs (issue 7). Every input
# combination of a cell is simulated at the sign-off corner (one deck per cell, one instance per
# combination, one .op; decks/dc_truth.sp.tmpl), the output levels are classified against the
# supply, and from that truth table come the Boolean function (a minimal sum of products in
# Liberty syntax) and the arcs: for each input pin and each assignment of the other inputs under
# which the output follows the pin, one arc with its sense and its `when`. Both are compared with
# the shipped Liberty of both libraries, which is read only to compare.
# The DC table is the simulation that confirms each sense: an arc's sense is the direction the
# simulated output level moves between the two rows that differ only in the arc's pin.
namespace eval ::wovel::arcs {
    # The cells of issue 7: the drivers, then the two mapping cells Yosys/ABC needs.
    variable cells {inv_2 buf_8 nand3_1 o21ai_1 xor2_1 mux2_1 clkbuf_4 nand2_1 nor2_1}
    # Level classes, as fractions of the supply.
    variable hi_frac 0.9
    variable lo_frac 0.1
    # Supply pins of every sky130 standard cell: VPB goes to VPWR, VNB to VGND.
    variable supplies {VPWR VGND VPB VNB}
    # Per-process caches: truth tables by family and full cell name; shipped cells by family.
    variable tt_cache [dict create]
    variable shipped_cache [dict create]
    # ngspice processes started by this process (tests read it to prove a rerun simulated nothing).
    variable runs 0
}

# --------------------------------------------------------------------------------------------
# Cells and pins

proc ::wovel::arcs::CheckFamily {family} {
    if {$family ni $::wovel::config::families} {
        return -code error -errorcode {WOVEL ARCS FAMILY} \
            "unknown library \"$family\": expected one of [join $::wovel::config::families {, }]"
    }
}

# Input and output pins of CELL, from its subckt. Structural: an input reaches only transistor
# gates, the output only drains and sources (sky130 names it Y on an inverting cell and X on a
# non-inverting one; the name is checked as well). Returns {inputs {A B ..} output Y}, inputs in
# subckt pin order.
proc ::wovel::arcs::pins {family cell} {
    variable supplies
    CheckFamily $family
    set name [::wovel::bench::cell_name $family $cell]
    set lines [split [::wovel::bench::cell_subckt $family $cell] \n]
    set pins [lrange [lindex $lines 0] 2 end]
    set gate [dict create]
    set chan [dict create]
    foreach l [lrange $lines 1 end-1] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} {
            return -code error -errorcode {WOVEL ARCS CELL} "$name ($family): unexpected device line \"$l\""
        }
        lassign $w -> d g s
        dict set gate $g 1
        dict set chan $d 1
        dict set chan $s 1
    }
    set inputs {}
    set outputs {}
    foreach p $pins {
        if {[string toupper $p] in $supplies} continue
        set g [dict exists $gate $p]
        set c [dict exists $chan $p]
        if {$g && !$c} {
            lappend inputs $p
        } elseif {$c && !$g} {
            lappend outputs $p
        } else {
            return -code error -errorcode {WOVEL ARCS CELL} \
                "$name ($family): pin $p reaches [expr {$g && $c ? "both gates and drains/sources" : "no device"}]: neither a plain input nor an output"
        }
    }
    if {[llength $outputs] != 1 || [string toupper [lindex $outputs 0]] ni {Y X}} {
        return -code error -errorcode {WOVEL ARCS CELL} \
            "$name ($family): expected one output pin named Y or X, found: [join $outputs {, }]"
    }
    if {![llength $inputs]} {
        return -code error -errorcode {WOVEL ARCS CELL} "$name ($family): no input pin"
    }
    return [dict create inputs $inputs output [lindex $outputs 0]]
}

# Bits of row R of an N-input table: first pin most significant.
proc ::wovel::arcs::Bits {r n} {
    set b {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { append b [expr {($r >> $k) & 1}] }
    return $b
}

# "A=0 B=1" for messages.
proc ::wovel::arcs::VectorText {inputs bits} {
    join [lmap p $inputs b [split $bits ""] {string cat $p = $b}]
}

# --------------------------------------------------------------------------------------------
# DC decks and runs

proc ::wovel::arcs::template {} { ::wovel::deck_template dc_truth.sp.tmpl }

# Deck text of CELL's truth table run in run folder DIR (the model include lives in DIR/decks).
proc ::wovel::arcs::deck_text {family cell dir} {
    set name [::wovel::bench::cell_name $family $cell]
    set p [pins $family $cell]
    set inputs [dict get $p inputs]
    set out [dict get $p output]
    set n [llength $inputs]
    set vdd [dict get $::wovel::config::corner vdd]
    lassign [dict get $::wovel::config::corner models] rel section
    set models [file join [file normalize $dir] decks models_$section.spice]
    set sub [::wovel::bench::cell_subckt $family $cell]
    set spins [lrange [lindex [split $sub \n] 0] 2 end]
    set inst {}
    set prints {}
    for {set r 0} {$r < (1 << $n)} {incr r} {
        set bits [Bits $r $n]
        set nodes {}
        foreach sp $spins {
            set k [lsearch -exact $inputs $sp]
            if {$k >= 0} {
                lappend nodes [expr {[string index $bits $k] ? "vpwr" : "0"}]
            } elseif {$sp eq $out} {
                lappend nodes o_$bits
            } else {
                switch -- [string toupper $sp] {
                    VPWR - VPB { lappend nodes vpwr }
                    VGND - VNB { lappend nodes 0 }
                }
            }
        }
        lappend inst "* row $r: [VectorText $inputs $bits]"
        lappend inst "Xr_$bits [join $nodes] $name"
        lappend prints "print v(o_$bits)"
    }
    set map [list @TITLE@ "$name ($family, [dict get $::wovel::config::corner name])" \
                 @CELL@ $name @NROWS@ [expr {1 << $n}] @VDD@ $vdd \
                 @MODELS_SOURCE@ [::wovel::config::pdk_path $rel] @SECTION@ $section \
                 @TEMP@ [dict get $::wovel::config::corner temperature] \
                 @INPUTS@ [join $inputs] @OUTPUT@ $out \
                 @MODEL_INCLUDE@ ".include \"$models\"" @CELLS@ $sub \
                 @INSTANCES@ [join $inst \n] @PRINTS@ [join $prints \n]]
    set text [string map $map [template]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        return -code error -errorcode {WOVEL ARCS TEMPLATE} "deck template placeholder $left not filled"
    }
    return $text
}

# Truth table from the ngspice output of CELL's deck, or an error naming the cell, the library,
# the deck and every failed row. A row whose level is missing or between the classes fails.
proc ::wovel::arcs::read_table {family cell output rc deck} {
    variable hi_frac
    variable lo_frac
    set name [::wovel::bench::cell_name $family $cell]
    set p [pins $family $cell]
    set inputs [dict get $p inputs]
    set n [llength $inputs]
    set vdd [dict get $::wovel::config::corner vdd]
    set where "$name ($family), deck $deck"
    set errs {}
    if {$rc != 0} {
        lappend errs "ngspice exit code $rc: [::wovel::bench::ErrorLines $output]"
    } elseif {![regexp -line {^\s*WOVEL_END\s*$} $output]} {
        lappend errs "ngspice stopped before the end of the deck: [::wovel::bench::ErrorLines $output]"
    }
    foreach pat {{^Error on line} {^Error: unknown subckt} {could not find a valid modelname}
                 {^\s*Error: .*(no such|not found|cannot open|can't open)} {simulation\(s\) aborted}
                 {no convergence} {^\s*warning}} {
        foreach l [regexp -all -inline -line -nocase "$pat.*\$" $output] {
            lappend errs "ngspice: [string trim $l]"
        }
    }
    set val [dict create]
    foreach {-> bits v} [regexp -all -inline -line {^\s*v\(o_([01]+)\)\s*=\s*(\S+)\s*$} $output] {
        if {[string is double -strict $v]} { dict set val $bits $v }
    }
    set values {}
    set volts {}
    set margin 0.0
    for {set r 0} {$r < (1 << $n)} {incr r} {
        set bits [Bits $r $n]
        if {![dict exists $val $bits]} {
            lappend errs "input [VectorText $inputs $bits]: no output level printed"
            continue
        }
        set v [dict get $val $bits]
        if {$v >= $hi_frac * $vdd} {
            lappend values 1
            set margin [expr {max($margin, $vdd - $v)}]
        } elseif {$v <= $lo_frac * $vdd} {
            lappend values 0
            set margin [expr {max($margin, $v)}]
        } else {
            lappend errs "input [VectorText $inputs $bits]: output [dict get $p output] at\
                [format %.4g $v] V, neither >= [expr {$hi_frac * 100}] % nor <= [expr {$lo_frac * 100}] % of $vdd V"
            continue
        }
        lappend volts $v
    }
    if {[llength $errs]} {
        return -code error -errorcode {WOVEL ARCS FAILED} "$where: [join $errs {; }]"
    }
    return [dict create family $family cell $name inputs $inputs output [dict get $p output] \
                vdd $vdd values $values volts $volts margin $margin deck $deck]
}

# Truth tables of CELLS of FAMILY, one DC deck each. Options: -rundir DIR (default: a new folder
# under the system temp folder), -workers N (concurrent ngspice processes; default
# min(2, the pool default): 18 runs of well under a second need no more), -ngspice PROGRAM.
# Cached in the process and in the run folder: a cell whose deck in DIR/decks has the same text
# and whose log there gives a complete table is not simulated again. Returns a dict full cell
# name -> table {family cell inputs output vdd values volts margin deck cached run_ms}; values
# and volts in binary row order (first input pin the most significant bit).
# All cells run; then any failed run raises one error naming each cell, library and reason.
proc ::wovel::arcs::run {family cells args} {
    variable tt_cache
    variable runs
    CheckFamily $family
    set opt [::wovel::options [dict create -rundir "" -workers [expr {min(2, [::wovel::pool::default_workers])}] \
                 -ngspice ngspice] $args {WOVEL ARCS USAGE}]
    set out [dict create]
    set todo {}
    foreach c $cells {
        set name [::wovel::bench::cell_name $family $c]
        if {[dict exists $tt_cache $family $name]} {
            dict set out $name [dict get $tt_cache $family $name]
        } else {
            lappend todo $c
        }
    }
    if {![llength $todo]} { return [Ordered $family $cells $out] }
    set dir [dict get $opt -rundir]
    if {$dir eq ""} {
        set dir [file join [::wovel::bench::TempDir] wovel_arcs_[pid]_[clock milliseconds]]
    }
    file mkdir [file join $dir decks]
    set dir [file normalize $dir]
    set jobs {}
    foreach c $todo {
        set name [::wovel::bench::cell_name $family $c]
        set deck [file join $dir decks ${family}__[string range $name [string length [dict get $::wovel::config::library $family prefix]] end].sp]
        set text [deck_text $family $c $dir]
        set log [file rootname $deck].log
        if {[file exists $deck] && [file exists $log] && [ReadFile $deck] eq $text
                && ![catch {read_table $family $c [ReadFile $log] 0 $deck} tt]} {
            dict set tt cached 1
            dict set tt run_ms 0
            dict set out $name $tt
            continue
        }
        file delete $log
        set ch [open $deck w]
        puts -nonewline $ch $text
        close $ch
        lappend jobs [list $c $name $deck $log]
    }
    if {[llength $jobs]} {
        set nw [dict get $opt -workers]
        if {![string is integer -strict $nw] || $nw < 1} {
            return -code error -errorcode {WOVEL ARCS OPTION} "-workers must be a positive integer, got \"$nw\""
        }
        set nw [expr {min($nw, [llength $jobs])}]
        set wdirs [::wovel::bench::worker_dirs $dir $nw]
        # Fresh before any run: the folder may hold a model include from another kit.
        ::wovel::bench::write_model_include [file join $dir decks]
        set cmds [lmap j $jobs {list [dict get $opt -ngspice] -b [lindex $j 2]}]
        incr runs [llength $cmds]
        set res [::wovel::pool::run $cmds -workers $nw -dirs $wdirs \
                     -env [list ::wovel::bench::WorkerEnv $wdirs]]
        set errs {}
        foreach j $jobs r $res {
            lassign $j c name deck log
            if {[catch {read_table $family $c [dict get $r output] [dict get $r rc] $deck} tt]} {
                lappend errs $tt
                continue
            }
            # Only a complete table leaves a log: a failed run is simulated again next time.
            set ch [open $log w]
            puts -nonewline $ch [dict get $r output]
            close $ch
            dict set tt cached 0
            dict set tt run_ms [dict get $r ms]
            dict set out $name $tt
        }
        if {[llength $errs]} {
            return -code error -errorcode {WOVEL ARCS FAILED} \
                "[llength $errs] of [llength $jobs] DC run(s) failed (run folder $dir):\n[join $errs \n]"
        }
    }
    dict for {name tt} $out { dict set tt_cache $family $name $tt }
    return [Ordered $family $cells $out]
}

proc ::wovel::arcs::Ordered {family cells d} {
    set o [dict create]
    foreach c $cells {
        set name [::wovel::bench::cell_name $family $c]
        dict set o $name [dict get $d $name]
    }
    return $o
}

proc ::wovel::arcs::ReadFile {path} { ::wovel::read_file $path }

# Forget the per-process cache (the run folder's cache stays).
proc ::wovel::arcs::forget {} {
    variable tt_cache
    set tt_cache [dict create]
}

# Truth table of one cell (see run). Options as run.
proc ::wovel::arcs::truth_table {family cell args} {
    CheckFamily $family
    set name [::wovel::bench::cell_name $family $cell]
    dict get [run $family [list $cell] {*}$args] $name
}

# --------------------------------------------------------------------------------------------
# Liberty function expressions

# Parse a Liberty function expression into a tree: {var NAME}, {const 0|1}, {not X},
# {and X Y}, {or X Y}, {xor X Y}. Operators, tightest first: ! (prefix) and ' (postfix) invert;
# ^ xor; & * and juxtaposition (a space or nothing: "A B", "A(B)", "A'B") and; | + or. Binary
# operators group left to right. Names: letters, digits, _ and [ ] . (not starting with a digit);
# 0 and 1 are constants.
proc ::wovel::arcs::parse_expr {text} {
    set toks {}
    set s $text
    set i 0
    set n [string length $s]
    while {$i < $n} {
        set c [string index $s $i]
        if {[string is space $c]} { incr i; continue }
        if {$c in {( ) ! ' & * | + ^}} { lappend toks $c; incr i; continue }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_.\[\]]*} $s m]} {
            lappend toks [list name $m]
            incr i [string length $m]
            continue
        }
        if {[regexp -start $i {\A[0-9]+} $s m]} {
            if {$m ni {0 1}} { ExprError $text "constant \"$m\" is neither 0 nor 1" }
            lappend toks [list const $m]
            incr i [string length $m]
            continue
        }
        ExprError $text "unexpected character \"$c\""
    }
    if {![llength $toks]} { ExprError $text "empty expression" }
    set pos 0
    set tree [ParseOr $text $toks pos]
    if {$pos < [llength $toks]} { ExprError $text "unexpected \"[TokText [lindex $toks $pos]]\"" }
    return $tree
}

proc ::wovel::arcs::ExprError {text why} {
    return -level 2 -code error -errorcode {WOVEL ARCS EXPR} "Liberty expression \"$text\": $why"
}
proc ::wovel::arcs::TokText {t} { expr {[llength $t] == 2 ? [lindex $t 1] : $t} }

proc ::wovel::arcs::ParseOr {text toks posv} {
    upvar 1 $posv pos
    set l [ParseAnd $text $toks pos]
    while {[lindex $toks $pos] in {| +}} {
        incr pos
        set l [list or $l [ParseAnd $text $toks pos]]
    }
    return $l
}
proc ::wovel::arcs::ParseAnd {text toks posv} {
    upvar 1 $posv pos
    set l [ParseXor $text $toks pos]
    while 1 {
        set t [lindex $toks $pos]
        if {$t in {& *}} {
            incr pos
        } elseif {!($t eq "(" || $t eq "!" || ([llength $t] == 2 && [lindex $t 0] in {name const}))} {
            break
        }
        set l [list and $l [ParseXor $text $toks pos]]
    }
    return $l
}
proc ::wovel::arcs::ParseXor {text toks posv} {
    upvar 1 $posv pos
    set l [ParseUnary $text $toks pos]
    while {[lindex $toks $pos] eq "^"} {
        incr pos
        set l [list xor $l [ParseUnary $text $toks pos]]
    }
    return $l
}
proc ::wovel::arcs::ParseUnary {text toks posv} {
    upvar 1 $posv pos
    if {$pos >= [llength $toks]} { ExprError $text "ends where an operand is expected" }
    set t [lindex $toks $pos]
    if {$t eq "!"} {
        incr pos
        return [list not [ParseUnary $text $toks pos]]
    }
    if {$t eq "("} {
        incr pos
        set x [ParseOr $text $toks pos]
        if {[lindex $toks $pos] ne ")"} { ExprError $text "missing \")\"" }
        incr pos
    } elseif {[llength $t] == 2 && [lindex $t 0] eq "name"} {
        set x [list var [lindex $t 1]]
        incr pos
    } elseif {[llength $t] == 2 && [lindex $t 0] eq "const"} {
        set x [list const [lindex $t 1]]
        incr pos
    } else {
        ExprError $text "unexpected \"[TokText $t]\" where an operand is expected"
    }
    while {[lindex $toks $pos] eq "'"} {
        incr pos
        set x [list not $x]
    }
    return $x
}

# Value (0/1) of a parsed expression under ENV (dict pin -> 0|1); an unknown name is an error.
proc ::wovel::arcs::eval_expr {tree env} {
    switch -- [lindex $tree 0] {
        const { return [lindex $tree 1] }
        var {
            set v [lindex $tree 1]
            if {![dict exists $env $v]} {
                return -code error -errorcode {WOVEL ARCS EXPR} \
                    "Liberty expression names \"$v\", not one of the pins [join [dict keys $env]]"
            }
            return [dict get $env $v]
        }
        not { return [expr {![eval_expr [lindex $tree 1] $env]}] }
        and { return [expr {[eval_expr [lindex $tree 1] $env] && [eval_expr [lindex $tree 2] $env]}] }
        or  { return [expr {[eval_expr [lindex $tree 1] $env] || [eval_expr [lindex $tree 2] $env]}] }
        xor { return [expr {[eval_expr [lindex $tree 1] $env] ^ [eval_expr [lindex $tree 2] $env]}] }
    }
    return -code error "bad expression tree: $tree"
}

# Truth table (values in binary row order, first pin most significant) of TEXT over PINS.
proc ::wovel::arcs::expr_table {text pins} {
    set tree [parse_expr $text]
    set n [llength $pins]
    set vals {}
    for {set r 0} {$r < (1 << $n)} {incr r} {
        set env [dict create]
        foreach p $pins b [split [Bits $r $n] ""] { dict set env $p $b }
        lappend vals [eval_expr $tree $env]
    }
    return $vals
}

# --------------------------------------------------------------------------------------------
# Function: a minimal sum of products

# Liberty text of the function with truth table VALUES over PINS: prime implicants (Quine-
# McCluskey), the cover with the fewest terms, then the fewest literals, then the first in term
# order. Literals in pin order; terms ordered by pin: a term with the pin positive before one
# with it negated before one without it; each term in parentheses, joined by " | ", as the
# shipped libraries write functions ("(A0&!S) | (A1&S)"). Constants: "0", "1".
proc ::wovel::arcs::sop {values pins} {
    set n [llength $pins]
    if {[llength $values] != (1 << $n)} {
        return -code error "truth table of [llength $values] rows for [llength $pins] pins"
    }
    set ones {}
    for {set r 0} {$r < (1 << $n)} {incr r} {
        if {[lindex $values $r]} { lappend ones [Bits $r $n] }
    }
    if {![llength $ones]} { return 0 }
    if {[llength $ones] == (1 << $n)} { return 1 }
    # Prime implicants: cubes over {0 1 -}, merged until nothing merges.
    set cur [lsort -unique $ones]
    set primes {}
    while {[llength $cur]} {
        set next {}
        set used [dict create]
        foreach a $cur {
            foreach b $cur {
                if {$a >= $b} continue
                set diff -1
                set nd 0
                for {set k 0} {$k < $n} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} { incr nd; set diff $k }
                }
                if {$nd == 1 && "-" ni [list [string index $a $diff] [string index $b $diff]]} {
                    lappend next [string replace $a $diff $diff -]
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach a $cur { if {![dict exists $used $a]} { lappend primes $a } }
        set cur [lsort -unique $next]
    }
    set primes [lsort -unique $primes]
    # Exact minimum cover by subsets of growing size (the cells have at most a few primes).
    if {[llength $primes] > 20} {
        return -code error "too many prime implicants ([llength $primes]) for an exact cover"
    }
    set best {}
    set bestkey {}
    set np [llength $primes]
    for {set mask 1} {$mask < (1 << $np)} {incr mask} {
        set sub {}
        for {set k 0} {$k < $np} {incr k} { if {($mask >> $k) & 1} { lappend sub [lindex $primes $k] } }
        if {[llength $best] && [llength $sub] > [llength $best]} continue
        set ok 1
        foreach m $ones {
            set hit 0
            foreach c $sub { if {[Covers $c $m]} { set hit 1; break } }
            if {!$hit} { set ok 0; break }
        }
        if {!$ok} continue
        set sub [lsort -command [list ::wovel::arcs::TermCmp] $sub]
        set lits 0
        foreach c $sub { incr lits [expr {$n - [regexp -all -- - $c]}] }
        set key [list [llength $sub] $lits [lmap c $sub {TermKey $c}]]
        if {![llength $best] || [KeyCmp $key $bestkey] < 0} {
            set best $sub
            set bestkey $key
        }
    }
    set terms {}
    foreach c $best {
        set lits {}
        foreach p $pins b [split $c ""] {
            switch -- $b { 1 { lappend lits $p } 0 { lappend lits !$p } }
        }
        lappend terms "([join $lits &])"
    }
    return [join $terms " | "]
}

proc ::wovel::arcs::Covers {cube m} {
    foreach c [split $cube ""] b [split $m ""] {
        if {$c ne "-" && $c ne $b} { return 0 }
    }
    return 1
}
# Per pin: 0 positive literal, 1 negated, 2 absent.
proc ::wovel::arcs::TermKey {cube} { lmap c [split $cube ""] {string map {1 0 0 1 - 2} $c} }
proc ::wovel::arcs::TermCmp {a b} { KeyCmp [TermKey $a] [TermKey $b] }
proc ::wovel::arcs::KeyCmp {a b} {
    foreach x $a y $b {
        if {$x eq ""} { return -1 }
        if {$y eq ""} { return 1 }
        if {[llength $x] > 1 || [llength $y] > 1} {
            set c [KeyCmp $x $y]
        } else {
            set c [expr {$x < $y ? -1 : $x > $y ? 1 : 0}]
        }
        if {$c} { return $c }
    }
    return 0
}

# Derived function of a truth table dict.
proc ::wovel::arcs::table_function {tt} {
    sop [dict get $tt values] [dict get $tt inputs]
}

# Function of CELL in Liberty syntax, from its DC truth table. Options as run.
proc ::wovel::arcs::function {family cell args} {
    table_function [truth_table $family $cell {*}$args]
}

# --------------------------------------------------------------------------------------------
# Arcs

# Arcs of a truth table dict: for each input pin (subckt order) and each assignment of the other
# inputs (binary order, first other pin most significant) under which the output differs between
# pin = 0 and pin = 1, one dict {pin out sense side when pin_sense}: sense positive_unate when the
# output rises with the pin, negative_unate when it falls; side {PIN 0|1 ..} the other inputs in
# pin order; when that assignment in Liberty syntax ("!A&B"; "" on a one-input cell); pin_sense
# the pin's sense over all its arcs (non_unate when they differ). A pin the output does not depend
# on has no arc.
proc ::wovel::arcs::table_arcs {tt} {
    set inputs [dict get $tt inputs]
    set values [dict get $tt values]
    set out [dict get $tt output]
    set n [llength $inputs]
    set arcs {}
    for {set k 0} {$k < $n} {incr k} {
        set pin [lindex $inputs $k]
        set others [lreplace $inputs $k $k]
        set pinarcs {}
        for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
            set sb [Bits $s [expr {$n - 1}]]
            set r0 [expr "0b[string range $sb 0 $k-1]0[string range $sb $k end]"]
            set r1 [expr "0b[string range $sb 0 $k-1]1[string range $sb $k end]"]
            set f0 [lindex $values $r0]
            set f1 [lindex $values $r1]
            if {$f0 == $f1} continue
            set side [dict create]
            set lits {}
            foreach p $others b [split $sb ""] {
                dict set side $p $b
                lappend lits [expr {$b ? $p : "!$p"}]
            }
            lappend pinarcs [dict create pin $pin out $out \
                                 sense [expr {$f1 ? "positive_unate" : "negative_unate"}] \
                                 side $side when [join $lits &]]
        }
        set senses [lsort -unique [lmap a $pinarcs {dict get $a sense}]]
        set ps [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        foreach a $pinarcs {
            dict set a pin_sense $ps
            lappend arcs $a
        }
    }
    return $arcs
}

# Arcs of CELL (see table_arcs). Options as run.
proc ::wovel::arcs::arcs {family cell args} {
    table_arcs [truth_table $family $cell {*}$args]
}

# Short id of an arc for tags, keys and reports: the pin, then each side input and its level
# (A, A_B1C1).
proc ::wovel::arcs::arc_id {arc} {
    set id [dict get $arc pin]
    if {[dict size [dict get $arc side]]} {
        append id _ [join [lmap {p v} [dict get $arc side] {string cat $p $v}] ""]
    }
    return $id
}

# Check an arc dict (pin out sense side, optional when) against a cell's INPUTS and OUTPUT, as the
# stage bench and the sta stage both take it: out is the output, pin an input, sense positive_unate
# or negative_unate, side ties every other input to 0 or 1, and a given `when` holds for the side
# values. WHO names the cell in messages; errors carry ERRORCODE. Returns the arc.
proc ::wovel::arcs::check_arc {arc inputs output who errorcode} {
    if {[catch {dict size $arc}]} {
        return -code error -errorcode $errorcode "arc of $who is not a dict: '$arc'"
    }
    foreach k {pin out sense side} {
        if {![dict exists $arc $k]} {
            return -code error -errorcode $errorcode "arc of $who lacks \"$k\": $arc"
        }
    }
    if {[dict get $arc out] ne $output} {
        return -code error -errorcode $errorcode "$who has output $output, not [dict get $arc out]"
    }
    if {[dict get $arc pin] ni $inputs} {
        return -code error -errorcode $errorcode "$who has no input [dict get $arc pin] (inputs $inputs)"
    }
    if {[dict get $arc sense] ni {positive_unate negative_unate}} {
        return -code error -errorcode $errorcode \
            "arc sense must be positive_unate or negative_unate, got \"[dict get $arc sense]\""
    }
    set side [dict get $arc side]
    if {[catch {dict size $side}]} {
        return -code error -errorcode $errorcode "arc side of $who is not a dict: '$side'"
    }
    set want [lsearch -all -inline -not -exact $inputs [dict get $arc pin]]
    if {[lsort [dict keys $side]] ne [lsort $want]} {
        return -code error -errorcode $errorcode "arc side inputs {[dict keys $side]} must be exactly {$want} of $who"
    }
    dict for {p v} $side {
        if {$v ni {0 1}} {
            return -code error -errorcode $errorcode "side input $p of $who must be 0 or 1, got \"$v\""
        }
    }
    # A `when` the arc names must hold for its side inputs (the condition the arc is timed under).
    if {[dict exists $arc when] && [string trim [dict get $arc when]] ne ""} {
        if {[catch {eval_expr [parse_expr [dict get $arc when]] $side} ok]} {
            return -code error -errorcode $errorcode "arc of $who: when \"[dict get $arc when]\": $ok"
        }
        if {!$ok} {
            return -code error -errorcode $errorcode \
                "side inputs [lmap {p v} $side {string cat $p = $v}] of $who do not satisfy its when \"[dict get $arc when]\""
        }
    }
    return $arc
}

# --------------------------------------------------------------------------------------------
# The shipped Liberty (read only to compare)

# Shipped cells of FAMILY: dict full name -> {pins {NAME {direction D function F timing {..}}}},
# from the Liberty cell reader.
proc ::wovel::arcs::ShippedCells {family names} {
    return [::wovel::liberty::family_cells $family $names]
}

# Shipped view of CELL in FAMILY: {cell NAME family F output PIN function F timing {..}}:
# the output pin (the one with a function), its function and its combinational timing groups
# (dicts related_pin timing_sense when?). Cached per process.
proc ::wovel::arcs::shipped {family cell} {
    variable shipped_cache
    CheckFamily $family
    set name [::wovel::bench::cell_name $family $cell]
    if {![dict exists $shipped_cache $family $name]} {
        # One read of the library for every cell of issue 7 (the file is 3-13 MB).
        variable cells
        variable raw_cache
        if {![info exists raw_cache($family)] || ![dict exists $raw_cache($family) $name]} {
            set names [lsort -unique [list $name {*}[lmap c $cells {::wovel::bench::cell_name $family $c}]]]
            set raw_cache($family) [dict merge [expr {[info exists raw_cache($family)] ? $raw_cache($family) : {}}] \
                                        [ShippedCells $family $names]]
        }
        set d $raw_cache($family)
        if {![dict exists $d $name]} {
            return -code error -errorcode {WOVEL ARCS SHIPPED} "cell $name not found in the $family Liberty"
        }
        set outs {}
        dict for {p pd} [dict get $d $name pins] {
            if {[dict exists $pd function] && [dict get $pd function] ne ""} { lappend outs $p $pd }
        }
        if {[llength $outs] != 2} {
            return -code error -errorcode {WOVEL ARCS SHIPPED} \
                "cell $name in the $family Liberty: expected one pin with a function, found [expr {[llength $outs] / 2}]"
        }
        lassign $outs out pd
        set timing {}
        foreach t [dict get $pd timing] {
            set type [expr {[dict exists $t timing_type] ? [dict get $t timing_type] : "combinational"}]
            if {![string match combinational* $type]} continue
            set g [dict create related_pin [dict get $t related_pin] \
                       timing_sense [expr {[dict exists $t timing_sense] ? [dict get $t timing_sense] : "non_unate"}]]
            if {[dict exists $t when] && [string trim [dict get $t when]] ne ""} {
                dict set g when [dict get $t when]
            }
            lappend timing $g
        }
        dict set shipped_cache $family $name [dict create cell $name family $family output $out \
            function [dict get $pd function] timing $timing]
    }
    return [dict get $shipped_cache $family $name]
}

# --------------------------------------------------------------------------------------------
# Comparisons with a shipped library

# Problems (list of messages; empty = agree) of the function of truth table TT against the
# shipped cell SHIP (a `shipped` dict, possibly of the other library): same output pin name, the
# same value on every input vector.
proc ::wovel::arcs::compare_function {tt ship} {
    set who "cell [dict get $tt cell] ([dict get $tt family] DC) against the [dict get $ship family] Liberty"
    set out [dict get $tt output]
    if {$out ne [dict get $ship output]} {
        return [list "$who: output pin $out, shipped [dict get $ship output]"]
    }
    set inputs [dict get $tt inputs]
    if {[catch {expr_table [dict get $ship function] $inputs} want]} {
        return [list "$who, output $out: shipped function \"[dict get $ship function]\": $want"]
    }
    set have [dict get $tt values]
    set bad {}
    for {set r 0} {$r < [llength $have]} {incr r} {
        if {[lindex $have $r] != [lindex $want $r]} {
            lappend bad "[VectorText $inputs [Bits $r [llength $inputs]]] -> $out=[lindex $have $r] (shipped [lindex $want $r])"
        }
    }
    if {[llength $bad]} {
        return [list "$who, output $out: function [table_function $tt] differs from shipped\
            \"[dict get $ship function]\" at [join $bad {; }]"]
    }
    return {}
}

# Problems of ARCS (of the cell with input pins INPUTS) against the shipped timing groups of
# SHIP. Per input pin, with the shipped combinational groups whose related_pin is that pin:
#  1. the pin has arcs exactly when it has shipped groups;
#  2. the set of the arcs' senses equals the set of the groups' timing_sense (a shipped
#     non_unate counts as both senses);
#  3. a group with `when`: the when, evaluated over the other inputs (it must not depend on the
#     pin), selects at least one assignment; each selected assignment is an arc (the output
#     follows the pin there) with the group's sense;
#  4. when every group of the pin has a `when`, together they select exactly the arcs' side
#     assignments (every arc characterised, none twice).
# Groups without `when` (hd) are checked by 1 and 2 only: hd's xor2_1 ships one positive and
# one negative group per pin, which 2 compares with the two arcs' senses.
proc ::wovel::arcs::compare_arcs {arcs inputs ship} {
    set who "cell [dict get $ship cell] against the [dict get $ship family] Liberty"
    set probs {}
    foreach pin $inputs {
        set mine [lmap a $arcs {expr {[dict get $a pin] eq $pin ? $a : [continue]}}]
        set groups [lmap g [dict get $ship timing] {expr {[dict get $g related_pin] eq $pin ? $g : [continue]}}]
        if {![llength $mine] && ![llength $groups]} continue
        if {![llength $mine]} {
            lappend probs "$who, pin $pin: shipped timing groups but the output does not depend on $pin"
            continue
        }
        if {![llength $groups]} {
            lappend probs "$who, pin $pin: no shipped timing group for an input the output follows"
            continue
        }
        set have [lsort -unique [lmap a $mine {dict get $a sense}]]
        set want {}
        foreach g $groups {
            set s [dict get $g timing_sense]
            if {$s eq "non_unate"} { lappend want positive_unate negative_unate } else { lappend want $s }
        }
        set want [lsort -unique $want]
        if {$have ne $want} {
            lappend probs "$who, pin $pin: arc senses {$have}, shipped {$want}"
        }
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set bywhen [dict create]
        foreach a $mine { dict set bywhen [join [dict values [dict get $a side]] ""] $a }
        set allwhen 1
        set selected {}
        foreach g $groups {
            if {![dict exists $g when]} { set allwhen 0; continue }
            set w [dict get $g when]
            if {[catch {expr_table $w $inputs} vals]} {
                lappend probs "$who, pin $pin: shipped when \"$w\": $vals"
                continue
            }
            set sel {}
            set k [lsearch -exact $inputs $pin]
            set n [llength $inputs]
            set dep 0
            for {set s 0} {$s < (1 << ($n - 1))} {incr s} {
                set sb [Bits $s [expr {$n - 1}]]
                set r0 [expr "0b[string range $sb 0 $k-1]0[string range $sb $k end]"]
                set r1 [expr "0b[string range $sb 0 $k-1]1[string range $sb $k end]"]
                if {[lindex $vals $r0] != [lindex $vals $r1]} { set dep 1 }
                if {[lindex $vals $r0] && [lindex $vals $r1]} { lappend sel $sb }
            }
            if {$dep} {
                lappend probs "$who, pin $pin: shipped when \"$w\" depends on $pin itself"
                continue
            }
            if {![llength $sel]} {
                lappend probs "$who, pin $pin: shipped when \"$w\" selects no state"
                continue
            }
            foreach sb $sel {
                lappend selected $sb
                set st [VectorText $others $sb]
                if {![dict exists $bywhen $sb]} {
                    lappend probs "$who, pin $pin: shipped when \"$w\" names $st, where the output does not follow $pin"
                    continue
                }
                set a [dict get $bywhen $sb]
                set gs [dict get $g timing_sense]
                if {$gs ne "non_unate" && [dict get $a sense] ne $gs} {
                    lappend probs "$who, pin $pin, arc when \"[dict get $a when]\": sense [dict get $a sense], shipped $gs (when \"$w\")"
                }
            }
        }
        if {$allwhen} {
            set sel [lsort $selected]
            set arcsb [lsort [dict keys $bywhen]]
            if {$sel ne $arcsb} {
                set miss [lmap sb $arcsb {expr {$sb in $sel ? [continue] : [dict get $bywhen $sb when]}}]
                set twice [lmap sb [lsort -unique $sel] {expr {[llength [lsearch -all -exact $sel $sb]] > 1 ? [VectorText $others $sb] : [continue]}}]
                if {[llength $miss]} {
                    lappend probs "$who, pin $pin: arc(s) with no shipped group: when [join [lmap m $miss {string cat \" $m \"}] {, }]"
                }
                if {[llength $twice]} {
                    lappend probs "$who, pin $pin: state(s) in more than one shipped group: [join $twice {, }]"
                }
            }
        }
    }
    foreach g [dict get $ship timing] {
        if {[dict get $g related_pin] ni $inputs} {
            lappend probs "$who: shipped timing group on unknown pin [dict get $g related_pin]"
        }
    }
    return [lsort -unique $probs]
}

# --------------------------------------------------------------------------------------------
# The check of issue 7

# For FAMILY (hd, hdll) and CELLS (default: the nine of issue 7): truth tables, functions, arcs
# and their comparison with the shipped Liberty of both libraries. Options as run. Returns
# {family F cells {NAME {table .. function F arcs {..} shipped {FAM function ..} problems {..}}}
#  ok 0|1 run_ms WALL}.
proc ::wovel::arcs::check {family args} {
    variable cells
    set use $cells
    set opts {}
    foreach {k v} $args {
        if {$k eq "-cells"} { set use $v } else { lappend opts $k $v }
    }
    CheckFamily $family
    set t0 [clock milliseconds]
    set tts [run $family $use {*}$opts]
    set wall [expr {[clock milliseconds] - $t0}]
    set res [dict create]
    set ok 1
    dict for {name tt} $tts {
        set fn [table_function $tt]
        set arcs [table_arcs $tt]
        set probs {}
        set ships [dict create]
        foreach lib $::wovel::config::families {
            set short [string range $name [string length [dict get $::wovel::config::library $family prefix]] end]
            set ship [shipped $lib $short]
            dict set ships $lib [dict create function [dict get $ship function] timing [dict get $ship timing]]
            lappend probs {*}[compare_function $tt $ship] {*}[compare_arcs $arcs [dict get $tt inputs] $ship]
        }
        if {[llength $probs]} { set ok 0 }
        dict set res $name [dict create table $tt function $fn arcs $arcs shipped $ships problems $probs]
    }
    return [dict create family $family cells $res ok $ok run_ms $wall]
}

# Text report of a check result.
proc ::wovel::arcs::report_text {chk} {
    set fam [dict get $chk family]
    set out {}
    dict for {name c} [dict get $chk cells] {
        set tt [dict get $c table]
        set inputs [dict get $tt inputs]
        set out1 [dict get $tt output]
        set vals [dict get $tt values]
        lappend out "$name ($fam): inputs [join $inputs], output $out1;\
            [llength $vals] DC rows, [llength [lsearch -all $vals 1]] high, worst level\
            [format %.3g [dict get $tt margin]] V from its rail[expr {[dict get $tt cached] ? ", cached" : ""}]"
        set rows {}
        for {set r 0} {$r < [llength $vals]} {incr r} {
            lappend rows [Bits $r [llength $inputs]]:[lindex $vals $r]
        }
        lappend out "  table    [join $inputs {}] -> $out1: [join $rows]"
        lappend out "  function $out1 = [dict get $c function]"
        dict for {lib s} [dict get $c shipped] {
            set v [expr {[catch {expr_table [dict get $s function] $inputs} w] ? "unreadable: $w" :
                         $w eq $vals ? "same" : "DIFFERS"}]
            lappend out "  shipped  $lib: [dict get $s function]  -> $v"
        }
        foreach a [dict get $c arcs] {
            set w [dict get $a when]
            lappend out [format "  arc      %-3s -> %s  %-15s when %-10s (pin %s)" [dict get $a pin] \
                [dict get $a out] [dict get $a sense] [expr {$w eq "" ? "-" : $w}] [dict get $a pin_sense]]
        }
        dict for {lib s} [dict get $c shipped] {
            set gl [lmap g [dict get $s timing] {
                string cat [dict get $g related_pin] " " [dict get $g timing_sense] \
                    [expr {[dict exists $g when] ? " when [dict get $g when]" : ""}]}]
            lappend out "  shipped  $lib timing: [join $gl {; }]"
        }
        if {[llength [dict get $c problems]]} {
            foreach p [dict get $c problems] { lappend out "  MISMATCH $p" }
        } else {
            lappend out "  verdict  function and arcs agree with both shipped libraries"
        }
    }
    lappend out "$fam: [dict size [dict get $chk cells]] cell(s), DC runs [format %.1f [expr {[dict get $chk run_ms] / 1000.0}]] s,\
        [expr {[dict get $chk ok] ? "all agree" : "MISMATCH"}]"
    return [join $out \n]\n
}

# JSON of a list of check results.
proc ::wovel::arcs::report_json {chks} {
    package require json::write
    ::json::write indented 1
    ::json::write aligned 0
    set S ::json::write::string
    set libs {}
    foreach chk $chks {
        set cs {}
        dict for {name c} [dict get $chk cells] {
            set tt [dict get $c table]
            set arcs [lmap a [dict get $c arcs] {
                ::json::write object pin [$S [dict get $a pin]] out [$S [dict get $a out]] \
                    sense [$S [dict get $a sense]] \
                    side [::json::write object {*}[concat {*}[lmap {p b} [dict get $a side] {list $p $b}]]] \
                    when [$S [dict get $a when]] pin_sense [$S [dict get $a pin_sense]]}]
            set sh [dict create]
            dict for {lib s} [dict get $c shipped] {
                dict set sh $lib [::json::write object function [$S [dict get $s function]] \
                    timing [::json::write array {*}[lmap g [dict get $s timing] {
                        ::json::write object {*}[concat {*}[lmap {k v} $g {list $k [$S $v]}]]}]]]
            }
            lappend cs [::json::write object cell [$S $name] inputs [::json::write array {*}[lmap p [dict get $tt inputs] {$S $p}]] \
                output [$S [dict get $tt output]] values [::json::write array {*}[dict get $tt values]] \
                volts [::json::write array {*}[lmap v [dict get $tt volts] {format %.6g $v}]] \
                margin_v [format %.6g [dict get $tt margin]] cached [expr {[dict get $tt cached] ? "true" : "false"}] \
                function [$S [dict get $c function]] arcs [::json::write array {*}$arcs] \
                shipped [::json::write object {*}$sh] \
                problems [::json::write array {*}[lmap p [dict get $c problems] {$S $p}]]]
        }
        lappend libs [::json::write object library [$S [dict get $chk family]] \
            ok [expr {[dict get $chk ok] ? "true" : "false"}] run_s [format %.3f [expr {[dict get $chk run_ms] / 1000.0}]] \
            cells [::json::write array {*}$cs]]
    }
    return "[::json::write object corner [$S [dict get $::wovel::config::corner name]] libraries [::json::write array {*}$libs]]\n"
}
