# Whole timed paths (issue 8, checks 1 and 5). A small design the project writes
# (tests/cases/design/adder8.v) is mapped by Yosys/ABC onto the nine cells of a Liberty library
# (the written one, or the kit's for comparison), sta times the mapped netlist under the
# project's SDC, and the worst paths sta reports are simulated at transistor level in ngspice:
# the kit's cells along the path, every side input at the value that sensitises the arc sta
# timed, every other load on a path net a real kit cell, the SDC's input transition and output
# load. Path delay (input port 50 % -> output port 50 %) is gated against sta's at 10 %.
# Any Yosys or sta warning or error fails the run, naming it. Delays here are in ns (the
# Liberty unit), capacitance in pF.
namespace eval ::wovel::paths {
    # The design and its top module.
    variable design [file join $::wovel::root tests cases design adder8.v]
    variable top adder8
    # Output port load in the SDC: this many input pins of the family's receiver cell (the
    # stage benches' receiver, inv_2); in the decks the same number of real receiver cells.
    variable load_pins 4
    # Gate: |ngspice - sta| / sta within this fraction (issue 8: the config's timed_path limit).
    variable limit [dict get $::wovel::config::limit timed_path rel]
    # ABC script: Yosys's default for -liberty without scorr and dretime. Both work on latches
    # only; on a combinational design ABC prints "Warning: The network is combinational", which
    # the no-warning gate would (rightly) refuse.
    variable abc_script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
    variable sta_script [file join $::wovel::root sta paths.tcl]
    # A path node must end within this fraction of the supply from its rail.
    variable settle_tol 0.01
    # Simulated time after the input ramp: settle_factor x sta's path delay + settle_ns.
    variable settle_factor 2.0
    variable settle_ns 2.0
    # Time-step cap: min(tmax_ns, input ramp (0-100 %) / the stage bench's tmax_ramp_div). The
    # stage bench measured 5 ps against 0.25 ps: delay and slew moved <= 0.017 %.
    variable tmax_ns 0.005
    # sta's increment must equal one timing edge's delay within this (ns; sta prints 6 digits).
    variable edge_tol 2e-5
}

proc ::wovel::paths::Err {code msg} {
    return -code error -errorcode [list WOVEL PATHS $code] $msg
}

# The nine cells (short names) every library here must hold: the drivers and the mapping cells.
proc ::wovel::paths::cells {} {
    return $::wovel::arcs::cells
}

# --------------------------------------------------------------------------------------------
# Liberty

# Writes DST: the library header of SRC (.lib or .lib.gz; everything before its first cell
# group) and the cell groups of CELLS (full names), in that order, then the library's closing
# brace. Braces inside strings and comments are skipped. Errors name every missing cell.
proc ::wovel::paths::subset_liberty {src dst cells} {
    if {![file readable $src]} { Err NOFILE "Liberty file not readable: $src" }
    set ch [open $src rb]
    set raw [read $ch]
    close $ch
    if {[string match *.gz $src]} {
        if {[catch {zlib gunzip $raw} raw]} { Err LIBERTY "cannot decompress $src: $raw" }
    }
    set text [encoding convertfrom utf-8 $raw]
    set ob "\{"
    set cb "\}"
    if {![regexp -indices {(^|\n)[ \t]*cell[ \t]*\(} $text first]} {
        Err LIBERTY "$src has no cell group"
    }
    set out [string range $text 0 [lindex $first 0]]
    set missing {}
    foreach c $cells {
        set re "(^|\\n)\[ \\t\]*cell\[ \\t\]*\\(\[ \\t\]*\"?[string map {. \\.} $c]\"?\[ \\t\]*\\)\[ \\t\]*\\$ob"
        if {![regexp -indices $re $text m]} { lappend missing $c; continue }
        set s [lindex $m 0]
        if {[string index $text $s] eq "\n"} { incr s }
        set i [lindex $m 1]
        set end [CloseBrace $text $i]
        if {$end < 0} { Err LIBERTY "$src: cell $c has no closing brace" }
        append out [string range $text $s $end] \n
    }
    if {[llength $missing]} {
        Err NOCELL "$src lacks cell(s): [join $missing {, }]"
    }
    append out "$cb\n"
    ::wovel::write_atomic $dst $out
    return $dst
}

# Index of the brace closing the one at index OPEN of TEXT, or -1.
proc ::wovel::paths::CloseBrace {text open} {
    set depth 0
    set n [string length $text]
    set i $open
    # Jump from one interesting character to the next: braces, quotes, comment starts.
    while {$i < $n} {
        if {![regexp -indices -start $i {[{}"]|/\*} $text m]} { return -1 }
        set i [lindex $m 0]
        set c [string index $text $i]
        switch -- $c {
            "\{" { incr depth }
            "\}" { incr depth -1; if {$depth == 0} { return $i } }
            "\"" {
                set j [string first "\"" $text [expr {$i + 1}]]
                if {$j < 0} { return -1 }
                set i $j
            }
            "/" {
                set j [string first "*/" $text [expr {$i + 2}]]
                if {$j < 0} { return -1 }
                set i [expr {$j + 1}]
            }
        }
        incr i
    }
    return -1
}

# Checks that LIB holds the nine cells of FAMILY as Yosys/ABC and the benches need them: area,
# pin direction on every pin, a function on the output, the kit's input pins; and that its header
# is the corner's (nom_voltage) with the thresholds the decks use. Returns
# {header H cells {FULL CELLDICT ..}}. Errors name every problem.
proc ::wovel::paths::check_library {lib family} {
    if {$family ni $::wovel::config::families} {
        Err FAMILY "unknown library family \"$family\": expected one of [join $::wovel::config::families {, }]"
    }
    set hdr [::wovel::liberty::read_header $lib]
    set vdd [dict get $::wovel::config::corner vdd]
    if {![dict exists $hdr nom_voltage] || abs([dict get $hdr nom_voltage] - $vdd) > 1e-9} {
        Err CORNER "$lib: nom_voltage [expr {[dict exists $hdr nom_voltage] ? [dict get $hdr nom_voltage] : {missing}}] is not the corner supply $vdd V"
    }
    set full [lmap c [cells] {::wovel::bench::cell_name $family $c}]
    set got [::wovel::liberty::read_cells $lib $full]
    set errs {}
    # A library may hold a subset of the nine (the CI sample); it needs the mapping cells
    # (ABC's NAND2/NOR2) and the receiver inv_2, and every cell it has is checked.
    set need [concat $::wovel::config::mapping_cells [dict get $::wovel::config::sdc receiver]]
    set have 0
    foreach c [cells] f $full {
        if {![dict exists $got $f]} {
            if {$c in $need} { lappend errs "$f is missing" }
            continue
        }
        incr have
        set cd [dict get $got $f]
        if {![string is double -strict [dict get $cd area]] || [dict get $cd area] <= 0} {
            lappend errs "$f has no area"
        }
        lassign [::wovel::bench::SignalPins $family $c] ins out
        set libins {}
        set libout {}
        dict for {pn pd} [dict get $cd pins] {
            if {![dict exists $pd direction]} { lappend errs "$f pin $pn has no direction"; continue }
            switch -- [dict get $pd direction] {
                input { lappend libins $pn }
                output {
                    lappend libout $pn
                    if {![dict exists $pd function]} { lappend errs "$f output $pn has no function" }
                }
                default { lappend errs "$f pin $pn has direction [dict get $pd direction]" }
            }
        }
        if {[lsort $libins] ne [lsort $ins] || $libout ne [list $out]} {
            lappend errs "$f pins: Liberty inputs {[lsort $libins]} output {$libout}, kit netlist inputs {[lsort $ins]} output $out"
        }
    }
    if {[llength $errs]} { Err LIBRARY "$lib: [join $errs {; }]" }
    return [dict create header $hdr cells $got]
}

# Capacitance (pF) of the receiver cell's input pin in the cell dicts of check_library: its
# `capacitance`, else the mean of rise and fall.
proc ::wovel::paths::PinCap {family cellsd cell} {
    set f [::wovel::bench::cell_name $family $cell]
    lassign [::wovel::bench::SignalPins $family $cell] ins
    set pd [dict get $cellsd $f pins [lindex $ins 0]]
    if {[dict exists $pd capacitance]} { return [dict get $pd capacitance] }
    if {[dict exists $pd rise_capacitance] && [dict exists $pd fall_capacitance]} {
        return [expr {([dict get $pd rise_capacitance] + [dict get $pd fall_capacitance]) / 2.0}]
    }
    Err LIBRARY "$f pin [lindex $ins 0] has no capacitance"
}

# --------------------------------------------------------------------------------------------
# Check 1: mapping

# Lines of a tool's output that are warnings or errors.
proc ::wovel::paths::BadLines {text} {
    set bad {}
    foreach l [split $text \n] {
        if {[regexp -nocase {\m(warning|error)s?\M} $l]} { lappend bad [string trim $l] }
    }
    return $bad
}

# Maps DESIGN (module TOP) with Yosys and `abc -liberty LIB` (LIB holding the nine cells only)
# in DIR; writes DIR/mapped.v. Returns {netlist PATH log PATH cells {FULL COUNT ..} total N
# area A constants {..} seconds S}. Fails on any Yosys/ABC warning or error line (naming them),
# on a cell outside the nine, on an `assign` left in the netlist, and on a cell input tied to a
# constant (ABC propagates constants: one left means the mapping is wrong); a constant on an
# output port is listed in `constants`.
proc ::wovel::paths::map {lib family dir args} {
    variable design
    variable top
    variable abc_script
    set opt [::wovel::options [dict create -design $design -top $top] $args {WOVEL PATHS OPTION}]
    file mkdir $dir
    set dir [file normalize $dir]
    set src [file normalize [dict get $opt -design]]
    if {![file readable $src]} { Err NOFILE "design not readable: $src" }
    set log [file join $dir yosys.log]
    set out [file join $dir mapped.v]
    file delete $log $out
    set ys [join [list \
        "# Written by ::wovel::paths::map" \
        [list read_verilog $src] \
        "synth -flatten -noabc -top [dict get $opt -top]" \
        "abc -liberty [list $lib] -script $abc_script" \
        "opt_clean -purge" \
        "stat -liberty [list $lib]" \
        "write_verilog -noattr -noexpr -nohex -nodec [list $out]"] \n]
    ::wovel::write_file [file join $dir map.ys] $ys\n
    set t0 [clock milliseconds]
    set r [lindex [::wovel::pool::run [list [list yosys -q -l $log -s [file join $dir map.ys]]] \
                       -workers 1 -dirs [list $dir]] 0]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text [dict get $r output]
    if {[file exists $log]} { append text \n [::wovel::read_file $log] }
    set bad [lsort -unique [BadLines $text]]
    if {[llength $bad]} {
        Err YOSYS "Yosys mapping of $src onto $lib: [llength $bad] warning/error line(s): [join $bad { | }] (log $log)"
    }
    if {[dict get $r rc] != 0} {
        Err YOSYS "Yosys exited with status [dict get $r rc] mapping $src onto $lib: [string trim [dict get $r output]] (log $log)"
    }
    if {![file exists $out]} { Err YOSYS "Yosys wrote no netlist (log $log)" }
    set nl [read_netlist $out]
    set allowed [lmap c [cells] {::wovel::bench::cell_name $family $c}]
    set counts [dict create]
    set errs {}
    foreach inst [dict get $nl instances] {
        lassign $inst name cell conns
        if {$cell ni $allowed} { lappend errs "instance $name is $cell, not one of the nine cells" }
        dict incr counts $cell
        dict for {pin net} $conns {
            if {[regexp {^1'b[01x]$} $net]} { lappend errs "instance $name ($cell) pin $pin tied to $net" }
        }
    }
    foreach a [dict get $nl assigns] {
        lassign $a lhs rhs
        if {[regexp {^1'b[01]$} $rhs]} {
            lappend consts "$lhs = $rhs"
        } else {
            lappend errs "assign $lhs = $rhs left in the netlist"
        }
    }
    if {![dict size $counts]} { lappend errs "no cell instance" }
    if {[llength $errs]} { Err MAPPING "mapped netlist $out: [join $errs {; }]" }
    set area ""
    if {[regexp -line {Chip area for module [^:]*:\s*([0-9.eE+-]+)} [::wovel::read_file $log] -> a]} { set area $a }
    set sorted [dict create]
    foreach c [lsort [dict keys $counts]] { dict set sorted $c [dict get $counts $c] }
    return [dict create netlist $out log $log cells $sorted \
                total [::tcl::mathop::+ {*}[dict values $counts]] area $area \
                constants [expr {[info exists consts] ? $consts : {}}] seconds $secs]
}

# The instances and assigns of a Yosys-written flat netlist (write_verilog -noattr -noexpr):
# {instances {{NAME CELL {PIN NET ..}} ..} assigns {{LHS RHS} ..}}.
proc ::wovel::paths::read_netlist {path} {
    set text [::wovel::read_file $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    set insts {}
    foreach {-> cell name body} [regexp -all -inline \
            {\n\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(((?:\s*\.[A-Za-z_0-9]+\s*\([^()]*\)\s*,?)*)\s*\);} $text] {
        if {$cell in {module input output wire inout assign}} continue
        set conns [dict create]
        foreach {-> pin net} [regexp -all -inline {\.([A-Za-z_0-9]+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set conns $pin $net
        }
        lappend insts [list $name $cell $conns]
    }
    set assigns {}
    foreach {-> lhs rhs} [regexp -all -inline {\n\s*assign\s+([^=]+?)\s*=\s*([^;]+?)\s*;} $text] {
        lappend assigns [list $lhs $rhs]
    }
    return [dict create instances $insts assigns $assigns]
}

# --------------------------------------------------------------------------------------------
# sta

# The SDC of the path check: a virtual clock so every input-to-output path is reported, the
# input transition on every input, the output load on every output (library units: ns, pF).
proc ::wovel::paths::sdc_text {transition load} {
    foreach {what v} [list transition $transition load $load] {
        if {![string is double -strict $v] || $v < 0} { Err OPTION "SDC $what must be a number >= 0, got \"$v\"" }
    }
    return [join [list \
        "# Written by ::wovel::paths: input transition $transition ns, output load $load pF." \
        "create_clock -name vclk -period 100" \
        "set_input_delay 0 -clock vclk \[all_inputs\]" \
        "set_output_delay 0 -clock vclk \[all_outputs\]" \
        "set_input_transition $transition \[all_inputs\]" \
        "set_load $load \[all_outputs\]"] \n]\n
}

# Runs sta on LIB, NETLIST (module TOP) and the SDC text in DIR; returns the COUNT worst paths
# as dicts {rank K arrival NS start PORT end PORT points {{pin edge time slew kind cell} ..}
# edges {I {{sense when rise fall} ..}} nets {I {net N loads {{PIN CELL} ..} ports {..}}}}.
# Any warning or error line of sta fails, naming it.
proc ::wovel::paths::sta_paths {lib netlist top sdc dir count} {
    variable sta_script
    file mkdir $dir
    set dir [file normalize $dir]
    ::wovel::write_file [file join $dir paths.sdc] $sdc
    ::wovel::write_file [file join $dir params.tcl] \
        "# Written by ::wovel::paths; read by sta/paths.tcl.\n[list return [dict create liberty [file normalize $lib] \
             verilog [file normalize $netlist] top $top sdc [file join $dir paths.sdc] count $count]]\n"
    set t0 [clock milliseconds]
    set r [lindex [::wovel::pool::run [list [list sta -no_init -no_splash -exit $sta_script]] \
                       -workers 1 -dirs [list $dir]] 0]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out [dict get $r output]
    set log [file join $dir sta.log]
    ::wovel::write_file $log $out
    set bad [BadLines $out]
    if {[llength $bad]} {
        Err STA "sta on $netlist with $lib: [llength $bad] warning/error line(s): [join [lrange $bad 0 4] { | }] (log $log)"
    }
    if {[dict get $r rc] != 0} { Err STA "sta exited with status [dict get $r rc] (log $log)" }
    if {![regexp -line {^wovel done$} $out]} { Err STA "sta stopped before the end of its script (log $log)" }
    set paths [dict create]
    foreach line [split $out \n] {
        if {[lindex $line 0] ne "wovel"} continue
        switch -- [lindex $line 1] {
            path {
                lassign $line - - k - arr - sp - ep
                dict set paths $k [dict create rank $k arrival $arr start $sp end $ep points {} edges {} nets {}]
            }
            point {
                lassign $line - - k i pin edge time slew kind cell
                dict with paths $k { lappend points [list $pin $edge $time $slew $kind $cell] }
            }
            edge {
                lassign $line - - k i sense when rise fall
                dict with paths $k { dict lappend edges $i [list $sense $when $rise $fall] }
            }
            net {
                lassign $line - - k i net loads ports
                dict set paths $k nets $i [dict create net $net loads $loads ports $ports]
            }
        }
    }
    if {[dict size $paths] == 0} { Err STA "sta reported no path (log $log)" }
    return [dict create paths [dict values $paths] log $log seconds $secs]
}

# --------------------------------------------------------------------------------------------
# From sta's path to a deck

# The stages of an sta path dict: one per cell, {inst cell pin out in_edge out_edge incr
# sta_sense when side arc_choices net loads ports}, side from the project's arcs of the family:
# the arc of `pin` whose sense is the one the edges need and whose side inputs satisfy the
# `when` of the timing edge sta's increment came from (any, when that edge has none).
proc ::wovel::paths::stages {path family} {
    variable edge_tol
    set pts [dict get $path points]
    set stages {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts $i] opin oedge otime oslew kind cell
        if {$kind ne "out"} continue
        lassign [lindex $pts $i-1] ipin iedge itime
        lassign [split $opin /] inst outpin
        set pin [lindex [split $ipin /] 1]
        set incr [expr {$otime - $itime}]
        set need [expr {$iedge eq $oedge ? "positive_unate" : "negative_unate"}]
        # The timing edge sta used: the one whose delay for this output edge is the increment.
        set best ""
        set bestd Inf
        foreach e [expr {[dict exists $path edges $i] ? [dict get $path edges $i] : {}}] {
            lassign $e sense when rise fall
            if {$sense ni [list $need non_unate]} continue
            set d [expr {$oedge eq "rise" ? $rise : $fall}]
            if {![string is double -strict $d]} continue
            if {abs($d - $incr) < $bestd} { set bestd [expr {abs($d - $incr)}]; set best $e }
        }
        if {$best eq "" || $bestd > $edge_tol} {
            Err STA "path [dict get $path rank] stage $inst ($cell) $pin->$outpin: no $need timing edge gives sta's increment [format %.6f $incr] ns (edges: [expr {[dict exists $path edges $i] ? [dict get $path edges $i] : {none}}])"
        }
        lassign $best sense when
        set cands {}
        foreach a [::wovel::arcs::arcs $family $cell] {
            if {[dict get $a pin] ne $pin || [dict get $a sense] ne $need} continue
            if {$when ne "" && ![::wovel::arcs::eval_expr [::wovel::arcs::parse_expr $when] [dict get $a side]]} continue
            lappend cands $a
        }
        if {![llength $cands]} {
            Err ARC "path [dict get $path rank] stage $inst ($cell): no $need arc of pin $pin[expr {$when ne "" ? " under when \"$when\"" : ""}] in the project's DC truth table"
        }
        set arc [lindex $cands 0]
        set nd [dict get $path nets $i]
        # The path's own next pin is not an extra load.
        set next [lindex $pts $i+1 0]
        set loads {}
        foreach l [dict get $nd loads] { if {[lindex $l 0] ne $next} { lappend loads $l } }
        lappend stages [dict create inst $inst cell $cell pin $pin out $outpin in_edge $iedge \
                            out_edge $oedge incr $incr slew $oslew sta_sense $sense when $when \
                            side [dict get $arc side] arc_choices [llength $cands] \
                            net [dict get $nd net] loads $loads ports [dict get $nd ports]]
    }
    if {![llength $stages]} { Err STA "path [dict get $path rank] has no cell" }
    return $stages
}

# Deck text of one path. P: a path dict with stages (see run), FAMILY, HDR the library header,
# TRANSITION (ns), LOADPINS (receiver cells per output port), DIR (run folder holding the model
# include). Returns {text nodes stop}.
proc ::wovel::paths::deck_text {p family hdr transition loadpins dir} {
    variable settle_tol
    set vdd [dict get $::wovel::config::corner vdd]
    set stages [dict get $p stages]
    set inedge [lindex [dict get $p points] 0 1]
    set derate [dict get $hdr slew_derate_from_library]
    set span [expr {([dict get $hdr slew_upper_threshold_pct_$inedge] - [dict get $hdr slew_lower_threshold_pct_$inedge]) / 100.0}]
    set ramp [expr {$transition * 1e-9 * $derate / $span}]
    set e1 1e-10
    set stadelay [expr {[dict get $p arrival] * 1e-9}]
    variable settle_factor
    variable settle_ns
    variable tmax_ns
    set stop [expr {$e1 + $ramp + $settle_factor * $stadelay + $settle_ns * 1e-9}]
    set tmax [expr {min($tmax_ns * 1e-9, $ramp / $::wovel::bench::tmax_ramp_div)}]
    set rule "min($tmax_ns ns, input ramp 0-100 % / $::wovel::bench::tmax_ramp_div); 5 ps moved stage delay and\
              slew <= 0.017 % against 0.25 ps in the stage bench"
    lassign [expr {$inedge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set pwl [list 0 $v0 [Num $e1] $v0 [Num [expr {$e1 + $ramp}]] $v1]
    set rcv [dict get $::wovel::config::sdc receiver]
    set used [dict create [::wovel::bench::cell_name $family $rcv] 1]
    set pathlines {}
    set loadlines {}
    set portlines {}
    set nodes [list in]
    set nodemap [list "in=[lindex [lindex [dict get $p points] 0] 0]"]
    set k 0
    foreach s $stages {
        incr k
        set cell [dict get $s cell]
        dict set used $cell 1
        set node n$k
        lappend nodes $node
        lappend nodemap "$node=[dict get $s inst]/[dict get $s out]"
        set map [dict create [dict get $s pin] [lindex $nodes end-1] [dict get $s out] $node]
        set side [dict get $s side]
        dict for {sp v} $side { dict set map $sp [expr {$v ? "vpwr" : "0"}] }
        lappend pathlines "* [dict get $s inst] [dict get $s pin]->[dict get $s out]\
            [dict get $s in_edge]->[dict get $s out_edge], sta [dict get $s sta_sense][expr {[dict get $s when] ne "" ? " when [dict get $s when]" : ""}],\
            side [expr {[dict size $side] ? [lmap {a b} $side {string cat $a = $b}] : "none"}]"
        lappend pathlines [::wovel::bench::CellInstanceMap X[SafeInst [dict get $s inst]] $family $cell $map]
        set j 0
        foreach l [dict get $s loads] {
            lassign $l lpin lcell
            lassign [split $lpin /] linst lp_
            dict set used $lcell 1
            incr j
            set lmap [dict create $lp_ $node]
            lassign [::wovel::bench::SignalPins $family $lcell] lins lout
            dict set lmap $lout ld${k}_$j
            # Its other inputs at the values of the first arc of that pin: it switches as it would
            # when the path's edge reaches it (a pin with no arc: the others at 0).
            set la {}
            foreach a [::wovel::arcs::arcs $family $lcell] {
                if {[dict get $a pin] eq $lp_} { set la $a; break }
            }
            if {[llength $la]} {
                dict for {sp v} [dict get $la side] { dict set lmap $sp [expr {$v ? "vpwr" : "0"}] }
            } else {
                foreach sp $lins { if {$sp ne $lp_} { dict set lmap $sp 0 } }
            }
            lappend loadlines "* load on $node: $lpin ($lcell)"
            lappend loadlines [::wovel::bench::CellInstanceMap XL${k}_$j $family $lcell $lmap]
        }
        foreach port [dict get $s ports] {
            lappend portlines "* output port $port on $node: $loadpins x [::wovel::bench::cell_name $family $rcv]"
            for {set m 1} {$m <= $loadpins} {incr m} {
                lappend portlines [::wovel::bench::CellInstance XP${k}_$m $family $rcv $node po${k}_$m]
            }
        }
    }
    if {![llength $portlines]} { lappend portlines "* (none)" }
    if {![llength $loadlines]} { lappend loadlines "* (none)" }
    set meas {}
    set k 0
    set indir [string toupper $inedge]
    set vin [Num [expr {$vdd * [dict get $hdr input_threshold_pct_$inedge] / 100.0}]]
    foreach s $stages {
        incr k
        set e [dict get $s out_edge]
        set vout [Num [expr {$vdd * [dict get $hdr output_threshold_pct_$e] / 100.0}]]
        lappend meas "meas tran d_$k TRIG v(in) VAL=$vin TD=0 ${indir}=1 TARG v(n$k) VAL=$vout TD=[Num $e1] [string toupper $e]=1"
        lappend meas "print d_$k"
        lappend meas "meas tran e_$k FIND v(n$k) AT=[Num [expr {$stop - 10 * $tmax}]]"
        lappend meas "print e_$k"
    }
    set cellsub [lmap c [dict keys $used] {::wovel::bench::cell_subckt $family $c}]
    lassign [dict get $::wovel::config::corner models] rel section
    set models [file join $dir models_$section.spice]
    set desc [join [list [lindex [dict get $p points] 0 0] $inedge] " "]
    foreach s $stages { append desc " -> [dict get $s inst]/[dict get $s out] [dict get $s out_edge]" }
    append desc ", [format %.6f [dict get $p arrival]] ns at [dict get $p end]"
    set map [list \
        @TITLE@ "path [dict get $p rank] at [dict get $p transition] ns ($family)" \
        @LIBERTY@ [dict get $p library] @PATH_DESC@ $desc \
        @PORT_LOAD_DESC@ "$loadpins x [::wovel::bench::cell_name $family $rcv] per output port (SDC set_load = $loadpins input pins)" \
        @TRANSITION_NS@ $transition @DERATE@ $derate @RAMP@ [Num $ramp] @TMAX_RULE@ $rule \
        @NODE_MAP@ [join $nodemap] @MODEL_INCLUDE@ ".include \"$models\"" \
        @TEMP@ [dict get $::wovel::config::corner temperature] @CELLS@ [join $cellsub \n] \
        @VDD@ $vdd @PWL@ [join $pwl] @PATH_CELLS@ [join $pathlines \n] \
        @LOADS@ [join $loadlines \n] @PORT_LOADS@ [join $portlines \n] \
        @TMAX@ [Num $tmax] @TSTOP@ [Num $stop] @SAVE@ [join [lmap n $nodes {string cat v( $n )}]] \
        @MEASURES@ [join $meas \n]]
    set text [string map $map [::wovel::deck_template path.sp.tmpl]]
    if {[regexp {@[A-Z_]+@} $text left]} { Err TEMPLATE "deck template placeholder $left not filled" }
    return [list $text [lrange $nodes 1 end] $stop]
}

proc ::wovel::paths::Num {x} { format %.9g $x }

proc ::wovel::paths::SafeInst {s} {
    regsub -all {[^A-Za-z0-9_]} $s _ s
    return $s
}

# Reads one path deck's ngspice output. A failed run (exit status, netlist error, no end
# marker) raises an error naming the deck. A run that went through gives
# {spice NS|{} stage_spice {NS ..} reason TEXT}: a stage whose node never made its edge, or a
# node that did not end at its rail, leaves spice empty and names the stage in reason.
proc ::wovel::paths::read_deck_output {p family output rc deck} {
    variable settle_tol
    set where "path [dict get $p rank] at [dict get $p transition] ns, deck $deck"
    lassign [::wovel::bench::ngspice_values $output $rc] errs val
    if {[llength $errs]} { Err SPICE "$where: [join $errs {; }]" }
    set vdd [dict get $::wovel::config::corner vdd]
    set k 0
    set ds {}
    set reason ""
    foreach s [dict get $p stages] {
        incr k
        set what "stage $k [dict get $s inst]/[dict get $s out] ([dict get $s cell])"
        if {![dict exists $val d_$k]} {
            set reason "$what made no [dict get $s out_edge] edge by the end of the run"
            break
        }
        set rail [expr {[dict get $s out_edge] eq "rise" ? $vdd : 0.0}]
        if {![dict exists $val e_$k] || abs([dict get $val e_$k] - $rail) > $settle_tol * $vdd} {
            set reason "$what did not end at its rail $rail V (at the end: [expr {[dict exists $val e_$k] ? [dict get $val e_$k] : {no value}}] V)"
            break
        }
        lappend ds [expr {[dict get $val d_$k] * 1e9}]
    }
    if {$reason ne ""} { return [dict create spice {} stage_spice $ds reason $reason] }
    return [dict create spice [lindex $ds end] stage_spice $ds reason ""]
}

# --------------------------------------------------------------------------------------------
# The gate

# ngspice path delay SPICE against sta's STA (same unit): {error E verdict pass|fail}, E the
# signed relative error (spice - sta) / sta; pass when |E| <= LIMIT. An empty SPICE (the path
# did not propagate) fails.
proc ::wovel::paths::gate {sta spice {lim ""}} {
    variable limit
    if {$lim eq ""} { set lim $limit }
    if {![string is double -strict $sta] || $sta <= 0} { Err GATE "sta delay must be a positive number, got \"$sta\"" }
    if {$spice eq ""} { return [dict create error {} verdict fail] }
    if {![string is double -strict $spice]} { Err GATE "ngspice delay must be a number, got \"$spice\"" }
    set e [expr {($spice - $sta) / $sta}]
    return [dict create error $e verdict [expr {abs($e) <= $lim ? "pass" : "fail"}]]
}

# --------------------------------------------------------------------------------------------
# Path simulations

# Simulates PATHS (path dicts with stages, transition, library: as run returns them) of FAMILY
# with ngspice and gates each. Options: -rundir DIR, -workers N (at most 3), -header H (the
# library header; default read from each path's library), -load_pins N.
# Returns PATHS with spice, stage_spice, reason, error, verdict, deck, run_ms, cpu_s added.
proc ::wovel::paths::simulate {paths family args} {
    variable load_pins
    set opt [::wovel::options [dict create -rundir "" -workers [expr {min(3, [::wovel::pool::default_workers])}] \
                 -header "" -load_pins $load_pins] $args {WOVEL PATHS OPTION}]
    set nw [dict get $opt -workers]
    if {![string is integer -strict $nw] || $nw < 1 || $nw > 3} { Err OPTION "-workers must be 1, 2 or 3, got \"$nw\"" }
    set dir [dict get $opt -rundir]
    if {$dir eq ""} { set dir [file join [::wovel::bench::TempDir] wovel_paths_[pid]_[clock milliseconds]] }
    file mkdir [file join $dir decks]
    set dir [file normalize $dir]
    set ddir [file join $dir decks]
    ::wovel::bench::write_model_include $ddir
    set nw [expr {min($nw, max(1, [llength $paths]))}]
    set wdirs [::wovel::bench::worker_dirs $dir $nw]
    set cmds {}
    set decks {}
    foreach p $paths {
        set hdr [dict get $opt -header]
        if {$hdr eq ""} { set hdr [::wovel::liberty::read_header [dict get $p library]] }
        lassign [deck_text $p $family $hdr [dict get $p transition] [dict get $opt -load_pins] $ddir] text
        set name [format "path%d_t%s" [dict get $p rank] [dict get $p transition]]
        set deck [file join $ddir [regsub -all {[^A-Za-z0-9_.-]} $name _].sp]
        ::wovel::write_file $deck $text
        lappend decks $deck
        lappend cmds [list {*}[::wovel::bench::TimedCommand] ngspice -b $deck]
    }
    set res [::wovel::pool::run $cmds -workers $nw -dirs $wdirs -env [list ::wovel::bench::WorkerEnv $wdirs]]
    set out {}
    set errs {}
    foreach p $paths deck $decks r $res {
        ::wovel::write_file [file rootname $deck].log [dict get $r output]
        if {[catch {read_deck_output $p $family [dict get $r output] [dict get $r rc] $deck} got]} {
            lappend errs $got
            continue
        }
        set p [dict merge $p $got]
        set p [dict merge $p [gate [dict get $p arrival] [dict get $p spice]]]
        dict set p deck $deck
        dict set p run_ms [dict get $r ms]
        dict set p cpu_s [::wovel::bench::CpuSeconds [dict get $r output]]
        lappend out $p
    }
    if {[llength $errs]} {
        Err SPICE "[llength $errs] of [llength $paths] path run(s) failed (run folder $dir):\n[join $errs \n]"
    }
    return $out
}

# --------------------------------------------------------------------------------------------
# The whole check

# ::wovel::paths::run LIBFILE FAMILY ?-rundir DIR? ?-workers N? ?-paths N? ?-transitions LIST?
#     ?-load_pins N? ?-design FILE -top NAME?
# LIBFILE: a Liberty library holding the nine cells of FAMILY (hd|hdll) under the kit's names
# (others may be there: Yosys sees only the nine, written to DIR/map/nine.lib). Maps the design,
# times it with sta at each input transition (default: the config's input_transitions), and
# simulates the N (default 3) worst paths of each in ngspice.
# Returns a dict:
#   library family design top transitions load {pins N cell C pf P}
#   mapping {netlist log cells {FULL COUNT ..} total N area A constants {..} seconds S}
#   sta {warnings {} seconds S logs {..}}
#   paths {P ..}: each {transition rank start end in_edge out_edge arrival (sta, ns) spice (ns)
#       error verdict reason stage_spice stages points deck ...}; stages as ::wovel::paths::stages
#   pass 0|1 (every path within the limit), limit
#   times {yosys_s sta_s spice_wall_s spice_cpu_s arcs_s total_s}
proc ::wovel::paths::run {lib family args} {
    variable design
    variable top
    variable load_pins
    variable limit
    set t0 [clock milliseconds]
    set opt [::wovel::options [dict create -rundir "" -workers [expr {min(3, [::wovel::pool::default_workers])}] -paths 3 \
                 -transitions [dict get $::wovel::config::sdc input_transitions] \
                 -load_pins $load_pins -design $design -top $top] $args {WOVEL PATHS OPTION}]
    foreach k {-paths -load_pins} {
        set v [dict get $opt $k]
        if {![string is integer -strict $v] || $v < 1} { Err OPTION "$k must be a positive integer, got \"$v\"" }
    }
    set nw [dict get $opt -workers]
    if {![string is integer -strict $nw] || $nw < 1 || $nw > 3} { Err OPTION "-workers must be 1, 2 or 3, got \"$nw\"" }
    set dir [dict get $opt -rundir]
    if {$dir eq ""} { set dir [file join [::wovel::bench::TempDir] wovel_paths_[pid]_[clock milliseconds]] }
    file mkdir $dir
    set dir [file normalize $dir]
    set lib [file normalize $lib]
    set chk [check_library $lib $family]
    set hdr [dict get $chk header]
    set rcv [dict get $::wovel::config::sdc receiver]
    set pincap [PinCap $family [dict get $chk cells] $rcv]
    set lp [dict get $opt -load_pins]
    set load [expr {$lp * $pincap}]

    # Check 1: mapping onto the nine cells only.
    # The library's cells among the nine (check_library read them): all nine of a full library.
    set nine [subset_liberty $lib [file join $dir map nine.lib] [dict keys [dict get $chk cells]]]
    set m [map $nine $family [file join $dir map] -design [dict get $opt -design] -top [dict get $opt -top]]

    # sta at each transition.
    set paths {}
    set stas 0.0
    set logs {}
    foreach t [dict get $opt -transitions] {
        set s [sta_paths $lib [dict get $m netlist] [dict get $opt -top] [sdc_text $t [format %.6g $load]] \
                   [file join $dir sta_t$t] [dict get $opt -paths]]
        set stas [expr {$stas + [dict get $s seconds]}]
        lappend logs [dict get $s log]
        foreach p [dict get $s paths] {
            dict set p transition $t
            dict set p library $lib
            lappend paths $p
        }
    }
    # The project's arcs of every cell the paths and their loads use (one DC deck per cell).
    set ta [clock milliseconds]
    set used {}
    foreach p $paths {
        foreach pt [dict get $p points] { if {[lindex $pt 5] ne ""} { lappend used [lindex $pt 5] } }
        dict for {i nd} [dict get $p nets] { foreach l [dict get $nd loads] { lappend used [lindex $l 1] } }
    }
    ::wovel::arcs::run $family [lsort -unique $used] -rundir [file join $dir arcs] -workers [expr {min(2, $nw)}]
    set withst {}
    foreach p $paths {
        dict set p stages [stages $p $family]
        dict set p in_edge [lindex [dict get $p points] 0 1]
        dict set p out_edge [lindex [dict get $p points] end 1]
        lappend withst $p
    }
    set arcs_s [expr {([clock milliseconds] - $ta) / 1000.0}]
    set ts [clock milliseconds]
    set sims [simulate $withst $family -rundir [file join $dir spice] -workers $nw -header $hdr -load_pins $lp]
    set spice_s [expr {([clock milliseconds] - $ts) / 1000.0}]
    set cpu 0.0
    set pass 1
    foreach p $sims {
        set cpu [expr {$cpu + [dict get $p cpu_s]}]
        if {[dict get $p verdict] ne "pass"} { set pass 0 }
    }
    return [dict create library $lib family $family design [file normalize [dict get $opt -design]] \
                top [dict get $opt -top] transitions [dict get $opt -transitions] \
                load [dict create pins $lp cell [::wovel::bench::cell_name $family $rcv] pf $load] \
                mapping $m sta [dict create warnings {} seconds $stas logs $logs] \
                paths $sims pass $pass limit $limit rundir $dir \
                times [dict create yosys_s [dict get $m seconds] sta_s $stas arcs_s $arcs_s \
                           spice_wall_s $spice_s spice_cpu_s $cpu \
                           total_s [expr {([clock milliseconds] - $t0) / 1000.0}]]]
}

# Markdown snippet of a run's result for reports/liberty.md.
proc ::wovel::paths::report_md {res} {
    set lines {}
    set m [dict get $res mapping]
    lappend lines "### Timed paths: [file tail [dict get $res design]] on [file tail [dict get $res library]] ([dict get $res family])" ""
    lappend lines "Yosys/ABC mapped [dict get $res top] onto [dict get $m total] cells (area [dict get $m area]):\
        [join [lmap {c n} [dict get $m cells] {string cat "$n " [string map [list [dict get $::wovel::config::library [dict get $res family] prefix] ""] $c]}] {, }];\
        no Yosys or sta warning. Output load [dict get $res load pins] x [dict get $res load cell] input\
        ([format %.4f [dict get $res load pf]] pF) per output port; gate |ngspice - sta| / sta <= [expr {[dict get $res limit] * 100}] %." ""
    lappend lines "| transition (ns) | path | edges | cells | sta (ns) | ngspice (ns) | error | verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach p [dict get $res paths] {
        set e [dict get $p error]
        lappend lines [format "| %s | %s -> %s | %s -> %s | %d | %.4f | %s | %s | %s |" \
            [dict get $p transition] [dict get $p start] [dict get $p end] [dict get $p in_edge] [dict get $p out_edge] \
            [llength [dict get $p stages]] [dict get $p arrival] \
            [expr {[dict get $p spice] eq "" ? "n/a" : [format %.4f [dict get $p spice]]}] \
            [expr {$e eq "" ? "n/a" : [format %+.1f%% [expr {100 * $e}]]}] \
            [expr {[dict get $p verdict] eq "pass" ? "pass" : "FAIL[expr {[dict get $p reason] ne "" ? ": [dict get $p reason]" : ""}]"}]]
    }
    set t [dict get $res times]
    lappend lines "" [format "Times: Yosys %.1f s, sta %.1f s, DC arcs %.1f s, ngspice %.1f s wall (%.1f s CPU), total %.1f s." \
        [dict get $t yosys_s] [dict get $t sta_s] [dict get $t arcs_s] [dict get $t spice_wall_s] [dict get $t spice_cpu_s] [dict get $t total_s]]
    return [join $lines \n]\n
}
