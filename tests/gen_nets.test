# Guards the test nets every other part of Wovel is checked on (tests/cases/{tree,line}.{sp,spef})
# and the tech LEF reader they are drawn with. It fails when:
#  - the committed nets differ by one byte from what the generator writes now from the kit's tech
#    LEF (someone edited them by hand, or the generator or the kit changed: regenerate with
#    `tclsh tests/cases/generate.tcl tests/cases` and review the diff);
#  - the reader returns other met1/met2 numbers than the kit notes list for the max tech LEF, or an
#    error that does not name file and line;
#  - the tree's three sinks stop being >= 20 % apart in Elmore delay, or the line has < 200 nodes
#    (checked here with a private SPICE reader, so a bug shared by the project's readers and the
#    generator cannot hide it);
#  - the SPICE and SPEF copies of a net disagree on any element, total R or total C.
# Without PDK_ROOT or the tech LEF the kit tests print "nokit: <reason>" and are skipped.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
package require wovel

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

set kitreason ""
if {[catch {::wovel::config::pdk_path [dict get $::wovel::config::rc_pair ss_n40C_1v44 techlef]} tlef]} {
    set kitreason $tlef
}
testConstraint kit [expr {$kitreason eq ""}]
if {$kitreason ne ""} {
    puts "nokit: $kitreason"
}

# --- private readers: deliberately share no code with tcl/wovel ---------------------------------

proc num {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> m s]} {
        error "bad number '$text'"
    }
    set scale [dict get {"" 1.0 f 1e-15 F 1e-15 k 1e3 K 1e3} $s]
    return [expr {$m * $scale}]
}

# {pins {R list} {C list}}: R {a b ohm}, C {node farad}.
proc read_sp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach l [split $text \n] {
        regsub {;.*$} $l {} l
        regsub {(^|\s)\$.*$} $l {} l
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set pins {}; set rs {}; set cs {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { set pins [lrange $w 2 end] }
            .ends {}
            r* { lappend rs [list [lindex $w 1] [lindex $w 2] [num [lindex $w 3]]] }
            c* {
                if {[lindex $w 2] ne "0"} { error "C not to ground: $l" }
                lappend cs [list [lindex $w 1] [num [lindex $w 3]]]
            }
            default { error "unexpected line: $l" }
        }
    }
    return [list $pins $rs $cs]
}

# {total {R list} {C list}} in ohm and farad, node names mapped to the SPICE ones
# (*1:K -> nK, *i:P -> inst_P).
proc read_spef {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set map {}; set sect ""; set rs {}; set cs {}; set total ""
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        switch -- [lindex $w 0] {
            *NAME_MAP - *CONN - *CAP - *RES { set sect [lindex $w 0]; continue }
            *D_NET { set total [expr {[lindex $w 2] * 1e-15}]; continue }
            *END { set sect ""; continue }
        }
        set node [list ::apply {{map n} {
            lassign [split $n :] id pin
            if {$id eq "*1"} { return n$pin }
            return [dict get $map $id]_$pin
        }} ]
        switch -- $sect {
            *NAME_MAP { dict set map [lindex $w 0] [lindex $w 1] }
            *CAP { lappend cs [list [{*}$node $map [lindex $w 1]] [expr {[lindex $w 2] * 1e-15}]] }
            *RES { lappend rs [list [{*}$node $map [lindex $w 1]] [{*}$node $map [lindex $w 2]] [expr {double([lindex $w 3])}]] }
        }
    }
    return [list $total $rs $cs]
}

# Elmore delay (s) of every node from the root, by a walk over the resistor tree.
proc elmore {root rs cs} {
    set adj {}
    foreach r $rs {
        lassign $r a b v
        dict lappend adj $a [list $b $v]
        dict lappend adj $b [list $a $v]
    }
    set cap {}
    foreach c $cs {
        lassign $c n v
        dict set cap $n [expr {([dict exists $cap $n] ? [dict get $cap $n] : 0.0) + $v}]
    }
    set order [list $root]; set parent [dict create $root {}]; set rup [dict create $root 0]
    for {set i 0} {$i < [llength $order]} {incr i} {
        foreach e [dict get $adj [lindex $order $i]] {
            lassign $e m v
            if {[dict exists $parent $m]} continue
            dict set parent $m [lindex $order $i]; dict set rup $m $v; lappend order $m
        }
    }
    if {[llength $order] != [dict size $adj] || [llength $rs] != [llength $order] - 1} {
        error "not a connected tree"
    }
    set down {}
    foreach n $order { dict set down $n [expr {[dict exists $cap $n] ? [dict get $cap $n] : 0.0}] }
    foreach n [lreverse [lrange $order 1 end]] {
        set p [dict get $parent $n]
        dict set down $p [expr {[dict get $down $p] + [dict get $down $n]}]
    }
    set td [dict create $root 0.0]
    foreach n [lrange $order 1 end] {
        dict set td $n [expr {[dict get $td [dict get $parent $n]] + [dict get $rup $n] * [dict get $down $n]}]
    }
    return $td
}

proc sum {list idx} {
    set s 0.0
    foreach e $list { set s [expr {$s + [lindex $e $idx]}] }
    return $s
}

proc close_to {a b tol} {
    expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}
}

# --- (i) committed files are the generator's output ---------------------------------------------

test gen_nets-1.1 {committed cases equal freshly generated ones, byte for byte} -constraints kit -setup {
    set dir [makeDirectory gen_nets_fresh]
} -body {
    ::wovel::gen::write_cases $dir -corner ss_n40C_1v44
    set diffs {}
    foreach name {tree.sp tree.spef line.sp line.spef} {
        set got {}
        foreach p [list [file join $cases $name] [file join $dir $name]] {
            set f [open $p rb]; lappend got [read $f]; close $f
        }
        if {[lindex $got 0] ne [lindex $got 1]} { lappend diffs $name }
    }
    set diffs
} -cleanup {
    removeDirectory gen_nets_fresh
} -result {}

test gen_nets-1.2 {no temporary file is left behind} -constraints kit -setup {
    set dir [makeDirectory gen_nets_tmp]
} -body {
    ::wovel::gen::write_cases $dir
    set all [concat [glob -nocomplain -tails -directory $dir *] \
                 [glob -nocomplain -tails -directory $dir -types hidden *]]
    lsort [lsearch -all -inline -not -regexp $all {^\.\.?$}]
} -cleanup {
    removeDirectory gen_nets_tmp
} -result {line.sp line.spef tree.sp tree.spef}

# --- (ii) the tech LEF reader ---------------------------------------------------------------------

test gen_nets-2.1 {met1 and met2 of the max tech LEF are the values of the kit notes} -constraints kit -body {
    set L [::wovel::techlef::read_layers $tlef]
    set bad {}
    foreach {layer key want} {
        met1 rpersq 0.145  met1 cpersqdist 25.7784e-6  met1 edgecap 40.567e-6  met1 width 0.14  met1 pitch 0.34
        met2 rpersq 0.145  met2 cpersqdist 16.9423e-6  met2 edgecap 37.759e-6  met2 width 0.14  met2 pitch 0.46
    } {
        set got [dict get $L $layer $key]
        if {![close_to $got $want 1e-12]} { lappend bad "$layer $key $got != $want" }
    }
    list $bad [dict keys $L]
} -result {{} {li1 met1 met2 met3 met4 met5}}

test gen_nets-2.2 {a malformed value is reported with file and line} -setup {
    set p [makeFile "VERSION 5.7 ;\nLAYER met1\n  TYPE ROUTING ;\n  PROPERTY LEF58_TYPE \"X ;\" ;\n  WIDTH 0.14 ;\n  PITCH 0.34 ;\n  RESISTANCE RPERSQ 0,145 ;\nEND met1\nEND LIBRARY\n" bad.tlef]
} -body {
    list [catch {::wovel::techlef::read_layers $p} msg] [string match "$p:7: *0,145*" $msg] $::errorCode
} -cleanup {
    removeFile bad.tlef
} -result {1 1 {WOVEL TECHLEF}}

test gen_nets-2.3 {a routing layer without capacitance is an error at its LAYER line} -setup {
    set p [makeFile "LAYER met9\n  TYPE ROUTING ;\n  WIDTH 1 ;\n  PITCH 2 ;\n  RESISTANCE RPERSQ 0.1 ;\nEND met9\n" nocap.tlef]
} -body {
    list [catch {::wovel::techlef::read_layers $p} msg] [string match "$p:1: *met9*CPERSQDIST*" $msg]
} -cleanup {
    removeFile nocap.tlef
} -result {1 1}

# --- (iii) the nets have the shape the other tests rely on ----------------------------------------

test gen_nets-3.1 {tree: three sinks, Elmore delays sorted and each >= 1.2x the previous} -body {
    lassign [read_sp [file join $cases tree.sp]] pins rs cs
    set td [elmore drv_Y $rs $cs]
    set d {}
    foreach s {s1_A s2_A s3_A} { lappend d [dict get $td $s] }
    set ok [expr {[lindex $d 1] >= 1.2 * [lindex $d 0] && [lindex $d 2] >= 1.2 * [lindex $d 1]}]
    list $pins $ok
} -result {{drv_Y s1_A s2_A s3_A} 1}

test gen_nets-3.2 {line: one sink at the far end, at least 200 nodes, a chain} -body {
    lassign [read_sp [file join $cases line.sp]] pins rs cs
    set td [elmore drv_Y $rs $cs]
    set far [lindex [lsort -stride 2 -index 1 -real -decreasing $td] 0]
    list $pins [expr {[dict size $td] >= 200}] $far
} -result {{drv_Y s1_A} 1 s1_A}

# --- (iv) SPICE and SPEF are the same net ---------------------------------------------------------

foreach net {tree line} {
    test gen_nets-4.1.$net "$net: SPICE and SPEF carry the same R and C totals" -body {
        lassign [read_sp [file join $cases $net.sp]] pins rs cs
        lassign [read_spef [file join $cases $net.spef]] total prs pcs
        list [close_to [sum $rs 2] [sum $prs 2] 1e-9] [close_to [sum $cs 1] [sum $pcs 1] 1e-9] \
            [close_to $total [sum $cs 1] 1e-9]
    } -result {1 1 1}

    test gen_nets-4.2.$net "$net: element k is the same in both files" -body {
        lassign [read_sp [file join $cases $net.sp]] pins rs cs
        lassign [read_spef [file join $cases $net.spef]] total prs pcs
        set bad 0
        foreach a $rs b $prs {
            if {[lrange $a 0 1] ne [lrange $b 0 1] || ![close_to [lindex $a 2] [lindex $b 2] 1e-12]} { incr bad }
        }
        foreach a $cs b $pcs {
            if {[lindex $a 0] ne [lindex $b 0] || ![close_to [lindex $a 1] [lindex $b 1] 1e-12]} { incr bad }
        }
        list [llength $rs] [llength $prs] [llength $cs] [llength $pcs] $bad
    } -match glob -result {* * * * 0}
}

cleanupTests
