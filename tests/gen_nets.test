# Guards the test nets every other part of Wovel is checked on (tests/cases/*.{sp,spef} written by
# tcl/wovel/gen_nets.tcl: tree, line, ladder, mesh, mesh_long, coupled2, coupled3, rlc_tree) and
# the tech LEF and RCX rules readers they are drawn with. It fails when:
#  - the committed nets differ by one byte from what the generator writes now from the kit's tech
#    LEF and RCX rules (someone edited them by hand, or the generator or the kit changed:
#    regenerate with `tclsh tests/cases/generate.tcl tests/cases` and review the diff);
#  - the reader returns other met1/met2 numbers than the kit notes list for the max tech LEF, or an
#    error that does not name file and line; the RCX coupling differs from the file's own rows;
#  - the tree's three sinks stop being >= 20 % apart in Elmore delay, or the line has < 200 nodes
#    (checked here with a private SPICE reader, so a bug shared by the project's readers and the
#    generator cannot hide it);
#  - a new net loses its shape: the ladder < 500 uniform sections, the mesh < 300 nodes or no loop
#    or sinks < 20 % apart (Elmore by the kernel's MNA, not the generator's solve), mesh_long
#    < 1000 nodes, a coupled line < 40 R-L sections, a K that couples anything but facing sections,
#    a file over 300 KB;
#  - an inductance is more than 2 % off the Neumann integral done numerically here (a second
#    implementation of the generator's closed forms), or the 3-line inductance block is not
#    positive definite;
#  - the SPICE and SPEF copies of a net disagree on any element, total R or total C;
#  - ngspice cannot run a SPICE copy, or sta prints a warning reading a SPEF copy.
# A test whose input (the tech LEF and RCX rules, ngspice, sta) is missing fails naming it.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
package require wovel

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set newnets {ladder mesh mesh_long coupled2 coupled3 rlc_tree}
set allfiles {}
foreach n [list tree line {*}$newnets] { lappend allfiles $n.sp $n.spef }

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {rcx}
::needs::gate ngspice {ngspice}
::needs::gate sta {sta}
set tlef [expr {[testConstraint kit] ? [::wovel::config::pdk_path [dict get $::wovel::config::rc_pair ss_n40C_1v44 techlef]] : ""}]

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
    foreach name $::allfiles {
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
} -result [lsort $::allfiles]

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

# === the nets of issue 6: ladder, mesh, mesh_long, coupled2, coupled3, rlc_tree ==================

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wovel-gen-nets-[pid]]
file delete -force $work
file mkdir $work

# --- a second private reader: R, L, K, ground and coupling C --------------------------------------

proc num2 {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> m s]} {
        error "bad number '$text'"
    }
    return [expr {$m * [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 k 1e3} $s]}]
}

# dict: pins, R {a b ohm}, L {name a b henry}, K {l1 l2 k}, C {a 0 farad}, CC {a b farad}
proc read_sp2 {path} {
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
    set d [dict create pins {} R {} L {} K {} C {} CC {}]
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { dict set d pins [lrange $w 2 end] }
            .ends {}
            r* { dict lappend d R [list [lindex $w 1] [lindex $w 2] [num2 [lindex $w 3]]] }
            l* { dict lappend d L [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [num2 [lindex $w 3]]] }
            k* { dict lappend d K [list [lindex $w 1] [lindex $w 2] [num2 [lindex $w 3]]] }
            c* {
                set e [list [lindex $w 1] [lindex $w 2] [num2 [lindex $w 3]]]
                dict lappend d [expr {[lindex $w 2] eq "0" ? "C" : "CC"}] $e
            }
            default { error "unexpected line: $l" }
        }
    }
    return $d
}

# dict: total (F), pins {name dir}, R, L {a b henry}, C {a 0 farad}, CC {a b farad}; SPICE node names.
proc read_spef2 {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set map {}; set sect ""
    set d [dict create total "" pins {} R {} L {} C {} CC {}]
    set node [list ::apply {{map n} {
        lassign [split $n :] id pin
        if {$id eq "*1"} { return n$pin }
        return [dict get $map $id]_$pin
    }}]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        switch -- [lindex $w 0] {
            *NAME_MAP - *CONN - *CAP - *RES - *INDUC { set sect [lindex $w 0]; continue }
            *D_NET { dict set d total [expr {[lindex $w 2] * 1e-15}]; continue }
            *END { set sect ""; continue }
        }
        switch -- $sect {
            *NAME_MAP { dict set map [lindex $w 0] [lindex $w 1] }
            *CONN { dict lappend d pins [list [{*}$node $map [lindex $w 1]] [lindex $w 2]] }
            *CAP {
                if {[llength $w] == 3} {
                    dict lappend d C [list [{*}$node $map [lindex $w 1]] 0 [expr {[lindex $w 2] * 1e-15}]]
                } else {
                    dict lappend d CC [list [{*}$node $map [lindex $w 1]] [{*}$node $map [lindex $w 2]] [expr {[lindex $w 3] * 1e-15}]]
                }
            }
            *RES { dict lappend d R [list [{*}$node $map [lindex $w 1]] [{*}$node $map [lindex $w 2]] [expr {double([lindex $w 3])}]] }
            *INDUC { dict lappend d L [list [{*}$node $map [lindex $w 1]] [{*}$node $map [lindex $w 2]] [expr {double([lindex $w 3])}]] }
        }
    }
    return $d
}

proc nodes_of {d} {
    set n {}
    foreach k {R L CC} {
        foreach e [dict get $d $k] {
            set e [expr {$k eq "L" ? [lrange $e 1 2] : [lrange $e 0 1]}]
            foreach x $e { dict set n $x 1 }
        }
    }
    foreach e [dict get $d C] { dict set n [lindex $e 0] 1 }
    return [dict keys $n]
}

proc file_text {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# Inductor name -> {line section}: lines are the chains from drvK_Y (K = 1 for drv_Y), sections
# counted from the near end; also checks that each section is R then L in series.
proc bus_sections {d} {
    set adj {}
    foreach r [dict get $d R] { lassign $r a b; dict lappend adj $a [list R $b]; dict lappend adj $b [list R $a] }
    foreach l [dict get $d L] { lassign $l name a b; dict lappend adj $a [list $name $b]; dict lappend adj $b [list $name $a] }
    set out {}
    set line 0
    foreach p [dict get $d pins] {
        if {![string match drv*_Y $p]} continue
        incr line
        set prev ""; set cur $p; set s 0
        while 1 {
            set next {}
            foreach e [dict get $adj $cur] { if {[lindex $e 1] ne $prev} { lappend next $e } }
            if {![llength $next]} break
            if {[llength $next] != 1 || [lindex $next 0 0] ne "R"} { error "line $line: no single R after $cur" }
            set mid [lindex $next 0 1]
            set on {}
            foreach e [dict get $adj $mid] { if {[lindex $e 1] ne $cur} { lappend on $e } }
            if {[llength $on] != 1 || [lindex $on 0 0] eq "R"} { error "line $line: no single L after the R at $mid" }
            dict set out [lindex $on 0 0] [list $line [incr s]]
            set prev $mid; set cur [lindex $on 0 1]
        }
        if {$cur ne "s${line}_A"} { error "line $line ends at $cur" }
    }
    return $out
}

# Private tech LEF scan: NAME -> value of a statement in LAYER's block.
proc lef_value {layer key} {
    set t [file_text $::tlef]
    if {![regexp "\\nLAYER $layer\\s*\\n(.*?)\\nEND $layer" $t -> body]} { error "no LAYER $layer" }
    if {![regexp -line "^\\s*$key\\s+(\\S+)(?:\\s+(\\S+))?\\s*;" $body -> a b]} { error "no $key in $layer" }
    return [expr {$key eq "RESISTANCE" ? $b : $a}]
}

# --- a second implementation of the inductance formulas -------------------------------------------
# (mu0/4pi) * Neumann's double integral over two aligned parallel filaments of length L at
# distance D (m): 2 int_0^L (L-u)/sqrt(u^2+D^2) du, folded onto u = x - y and integrated by the
# midpoint rule in s = asinh(u/D), where the integrand (L - D sinh s) is smooth.
proc neumann {L D} {
    set smax [expr {log($L / $D + sqrt(1.0 + ($L / $D) ** 2))}]
    set n 4000
    set h [expr {$smax / $n}]
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set s [expr {($i + 0.5) * $h}]
        set sum [expr {$sum + ($L - $D * sinh($s)) * $h}]
    }
    return [expr {1e-7 * 2.0 * $sum}]
}

# Geometric mean distance (m) of a W x T rectangle from itself (OFF 0) or from the same rectangle
# OFF away along W, by the midpoint rule over the difference vector (u, v) weighted by the overlap
# (W-|u|)(T-|v|): the partial inductance of a bar is the filament formula at this distance.
proc gmd {w t off} {
    set n 200
    set hu [expr {2.0 * $w / $n}]
    set hv [expr {2.0 * $t / $n}]
    set sum 0.0
    set wsum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {-$w + ($i + 0.5) * $hu}]
        for {set j 0} {$j < $n} {incr j} {
            set v [expr {-$t + ($j + 0.5) * $hv}]
            set wt [expr {($w - abs($u)) * ($t - abs($v))}]
            set sum [expr {$sum + $wt * 0.5 * log(($off + $u) ** 2 + $v ** 2)}]
            set wsum [expr {$wsum + $wt}]
        }
    }
    return [expr {exp($sum / $wsum)}]
}

# --- the readers of the bus inputs ----------------------------------------------------------------

# Guards THICKNESS in the tech LEF reader (the inductance needs it); fails if it is not read or
# differs from the file's statement.
test gen_nets-2.4 {tech LEF thickness of met4 and met5 is read} -constraints kit -body {
    set L [::wovel::techlef::read_layers $tlef]
    list [dict get $L met4 thickness] [dict get $L met5 thickness] \
        [expr {[lef_value met5 THICKNESS] == [dict get $L met5 thickness]}]
} -result {0.8 1.2 1}

::needs::gate rcx {rcx}
set rcxpath [expr {[testConstraint rcx] ? [::wovel::config::pdk_path [dict get $::wovel::config::rc_pair ss_n40C_1v44 rcx]] : ""}]

# Guards the RCX reader's interpolation; fails if the coupling at the met5 bus spacing is not the
# straight line between the file's two neighbouring rows.
test gen_nets-2.5 {RCX coupling of met5 ("Metal 6") interpolates the file's own rows} -constraints rcx -body {
    # Private scan of the two rows around 1.8 um in "Metal 6 OVER 0".
    set t [file_text $rcxpath]
    regexp {\nMetal 6 OVER 0\n(.*?)\nEND DIST} $t -> body
    set rows [lrange [split $body \n] 1 end]
    set lo [regexp -all -inline {\S+} [lindex $rows 0]]
    set hi [regexp -all -inline {\S+} [lindex $rows 1]]
    set want [expr {[lindex $lo 1] + ([lindex $hi 1] - [lindex $lo 1]) * (1.8 - [lindex $lo 0]) / ([lindex $hi 0] - [lindex $lo 0])}]
    set got [::wovel::rcx::coupling_per_um [::wovel::rcx::read_tables $rcxpath] 6 1.6 1.8]
    list [lindex $lo 0] [lindex $hi 0] [close_to $got $want 1e-12]
} -result {1.6 3.2 1}

# Guards RCX error reporting; fails if a short table or a spacing off the table passes silently
# or without file and line.
test gen_nets-2.6 {RCX: a short table and an out-of-range spacing are errors with file and line} -setup {
    set p [makeFile "Metal 2 OVER 0\nDIST count 3 width 0.14\n0.14 1e-5 2e-5 0\n0.28 5e-6 2e-5 0\nEND DIST\n" short.rcx]
    set q [makeFile "Metal 2 OVER 0\nDIST count 3 width 0.14\n0.14 1e-5 2e-5 0\n0.28 5e-6 2e-5 0\n1.0 0 3e-5 0\nEND DIST\n" ok.rcx]
} -body {
    list [catch {::wovel::rcx::read_tables $p} m1] [string match "$p:5: *3 rows*2*" $m1] \
        [catch {::wovel::rcx::coupling_per_um [::wovel::rcx::read_tables $q] 2 0.14 0.5 $q} m2] \
        [string match "$q:1: *0.5 um is outside*" $m2] \
        [format %.6g [::wovel::rcx::coupling_per_um [::wovel::rcx::read_tables $q] 2 0.14 0.21]]
} -cleanup {
    removeFile short.rcx
    removeFile ok.rcx
} -result {1 1 1 1 7.5e-06}

# --- shapes -----------------------------------------------------------------------------------------

# Guards the ladder's shape; fails if it has < 500 sections, unequal sections or a second sink.
test gen_nets-3.3 {ladder: >= 500 equal met2 sections, a chain from drv_Y to its one sink} -body {
    set d [read_sp2 [file join $cases ladder.sp]]
    set rs [dict get $d R]
    set td [elmore drv_Y $rs [lmap c [dict get $d C] {list [lindex $c 0] [lindex $c 2]}]]
    set far [lindex [lsort -stride 2 -index 1 -real -decreasing $td] 0]
    # Compared to 9 digits: "5.178571429" and "0.005178571429k" are one value, not one double.
    set rv [lsort -unique [lmap r $rs {format %.9g [lindex $r 2]}]]
    set cv [lsort -unique [lmap c [lrange [dict get $d C] 1 end-1] {format %.9g [lindex $c 2]}]]
    list [dict get $d pins] [expr {[llength $rs] >= 500}] $far [llength $rv] [llength $cv] \
        [llength [dict get $d L]] [llength [dict get $d CC]]
} -result {{drv_Y s1_A} 1 s1_A 1 1 0 0}

# Elmore (s) at each sink by the kernel's MNA solve on the SPICE copy: independent of the
# generator's own elimination, which wrote the header values and named the sinks.
proc kernel_elmore {path} {
    set net [::wovel::read_net $path]
    set m [::wovel::net_moments $net 1 0]
    set out {}
    foreach p [::wovel::sinks $net] { lappend out $p [expr {-[lindex [dict get $m $p] 1]}] }
    return $out
}

proc header_elmore {path} {
    regexp -line {^\* Elmore delay \(ps[^)]*\): (.*)$} [file_text $path] -> l
    set out {}
    foreach item [split $l ,] { lappend out [lindex $item 0] [expr {[lindex $item 1] * 1e-12}] }
    return $out
}

# Guards the mesh: fails on < 300 nodes, no loop, sinks < 20 % apart, or header delays that the
# kernel's MNA does not reproduce (the generator's own solve would then be wrong).
test gen_nets-3.4 {mesh: >= 300 nodes, loops, 3 sinks >= 20 % apart in Elmore (kernel MNA), header agrees} -body {
    set path [file join $cases mesh.sp]
    set d [read_sp2 $path]
    set n [llength [nodes_of $d]]
    set el [kernel_elmore $path]
    set t [dict values $el]
    set apart [expr {[lindex $t 1] >= 1.2 * [lindex $t 0] && [lindex $t 2] >= 1.2 * [lindex $t 1]}]
    set agree 1
    dict for {p v} [header_elmore $path] { if {![close_to $v [dict get $el $p] 1e-3]} { set agree 0 } }
    list [dict get $d pins] [expr {$n >= 300}] [expr {[llength [dict get $d R]] >= $n}] $apart $agree
} -result {{drv_Y s1_A s2_A s3_A} 1 1 1 1}

# Guards mesh_long: fails on < 1000 nodes, no loop, or a header delay the kernel does not confirm.
test gen_nets-3.5 {mesh_long: >= 1000 nodes, loops, one far sink, header Elmore agrees with the kernel} -body {
    set path [file join $cases mesh_long.sp]
    set d [read_sp2 $path]
    set n [llength [nodes_of $d]]
    set el [kernel_elmore $path]
    set h [header_elmore $path]
    list [dict get $d pins] [expr {$n >= 1000}] [expr {[llength [dict get $d R]] >= $n}] \
        [close_to [dict get $h s1_A] [dict get $el s1_A] 1e-3]
} -result {{drv_Y s1_A} 1 1 1}

# Guards that the project's readers see the RC nets whole; fails if an element is lost or added.
test gen_nets-3.6 {RC nets: the project's SPICE and SPEF readers see the same net as the private one} -body {
    set bad {}
    foreach n {ladder mesh mesh_long} {
        set d [read_sp2 [file join $cases $n.sp]]
        foreach ext {sp spef} {
            set net [::wovel::read_net [file join $cases $n.$ext]]
            set els [::wovel::net_elements $net]
            set nr [llength [lsearch -all -index 0 $els R]]
            set nc [llength [lsearch -all -index 0 $els C]]
            if {$nr != [llength [dict get $d R]] || $nc != [llength [dict get $d C]]} {
                lappend bad "$n.$ext: $nr R, $nc C"
            }
        }
    }
    set bad
} -result {}

foreach {net lines} {coupled2 2 coupled3 3} {
    # Guards the bus topology; fails on < 40 sections, a section that is not R then L, a K between
    # other than facing sections, coupling C beyond neighbouring lines, or another pin order.
    test gen_nets-3.7.$net "$net: $lines lines of >= 40 R-L sections, pins near ends first, K only between facing sections" -body {
        set d [read_sp2 [file join $cases $net.sp]]
        set sec [bus_sections $d]
        set n [expr {[llength [dict get $d L]] / $lines}]
        set badk 0
        foreach k [dict get $d K] {
            lassign [dict get $sec [lindex $k 0]] l1 s1
            lassign [dict get $sec [lindex $k 1]] l2 s2
            if {$s1 != $s2 || $l1 == $l2} { incr badk }
        }
        # Coupling C only between neighbouring lines (line k's nodes are in its chain).
        set pins [dict get $d pins]
        list $pins [expr {$n >= 40}] [llength [dict get $d R]] [expr {[llength [dict get $d K]] == $n * $lines * ($lines - 1) / 2}] $badk \
            [expr {[llength [dict get $d CC]] == ($n + 1) * ($lines - 1)}]
    } -match glob -result [list [concat drv_Y [lrange {drv2_Y drv3_Y} 0 $lines-2] [lrange {s1_A s2_A s3_A} 0 $lines-1]] 1 * 1 0 1]
}

# Guards the RLC tree; fails if the trunk is not R-L sections from drv_Y or the sinks bunch up.
test gen_nets-3.8 {rlc_tree: met5 trunk of R-L sections from drv_Y, 3 sinks at different Elmore delays} -body {
    set d [read_sp2 [file join $cases rlc_tree.sp]]
    # Elmore does not depend on L: inductors are shorts for the tree walk.
    set edges [dict get $d R]
    foreach l [dict get $d L] { lappend edges [list [lindex $l 1] [lindex $l 2] 0.0] }
    set td [elmore drv_Y $edges [lmap c [dict get $d C] {list [lindex $c 0] [lindex $c 2]}]]
    set t [lmap s {s1_A s2_A s3_A} {dict get $td $s}]
    # The trunk: the first inductor hangs off the first resistor from the driver.
    set r1 [lindex [dict get $d R] 0]
    set l1 [lindex [dict get $d L] 0]
    list [dict get $d pins] [expr {[llength [dict get $d L]] >= 40}] \
        [expr {[lindex $r1 0] eq "drv_Y" && [lindex $l1 1] eq [lindex $r1 1]}] \
        [expr {[lindex $t 1] >= 1.2 * [lindex $t 0] && [lindex $t 2] >= 1.2 * [lindex $t 1]}]
} -result {{drv_Y s1_A s2_A s3_A} 1 1 1}

# Guards file sizes (the issue's ~300 KB); fails if a generated file grows past it.
test gen_nets-3.9 {every new file is under 300 KB} -body {
    set big {}
    foreach n $newnets {
        foreach ext {sp spef} {
            if {[file size [file join $cases $n.$ext]] > 300000} { lappend big $n.$ext }
        }
    }
    set big
} -result {}

# --- inductance -------------------------------------------------------------------------------------

# The line length is recovered from the file (line R x WIDTH / RPERSQ), so neither the length nor
# the formulas come from the generator.
proc check_bus_inductance {net lines} {
    set d [read_sp2 [file join $::cases $net.sp]]
    set sec [bus_sections $d]
    set n [expr {[llength [dict get $d L]] / $lines}]
    set w [lef_value met5 WIDTH]; set t [lef_value met5 THICKNESS]; set pitch [lef_value met5 PITCH]
    set rline 0.0
    foreach r [lrange [dict get $d R] 0 $n-1] { set rline [expr {$rline + [lindex $r 2]}] }
    set len [expr {$rline * $w / [lef_value met5 RESISTANCE]}]
    set Lnum [neumann [expr {$len * 1e-6}] [expr {[gmd $w $t 0.0] * 1e-6}]]
    set bad {}
    foreach l [dict get $d L] {
        if {![close_to [expr {[lindex $l 3] * $n}] $Lnum 0.02]} { lappend bad "[lindex $l 0] [lindex $l 3]" }
    }
    set Mby [dict create]
    foreach k [dict get $d K] {
        set sep [expr {abs([lindex [dict get $sec [lindex $k 0]] 0] - [lindex [dict get $sec [lindex $k 1]] 0])}]
        if {![dict exists $Mby $sep]} {
            dict set Mby $sep [neumann [expr {$len * 1e-6}] [expr {[gmd $w $t [expr {$sep * $pitch}]] * 1e-6}]]
        }
        set Mnum [dict get $Mby $sep]
        if {![close_to [lindex $k 2] [expr {$Mnum / $Lnum}] 0.02]} { lappend bad "K [lrange $k 0 1] [lindex $k 2] vs [expr {$Mnum / $Lnum}]" }
    }
    return [list [format %.0f $len] [lrange $bad 0 4]]
}

# Guards the inductance values (5.1-5.4); they fail when L or k is > 2 % off the numerical
# Neumann integral, or the 3-line block loses positive definiteness.
test gen_nets-5.1 {coupled2: L and k within 2 % of the numerical Neumann integral} -constraints kit -body {
    check_bus_inductance coupled2 2
} -result {1500 {}}

test gen_nets-5.2 {coupled3: L and k within 2 % of the numerical Neumann integral} -constraints kit -body {
    check_bus_inductance coupled3 3
} -result {1500 {}}

test gen_nets-5.3 {coupled3: the 3x3 inductance block of a section is positive definite} -body {
    set d [read_sp2 [file join $cases coupled3.sp]]
    set sec [bus_sections $d]
    set L [dict create]
    foreach l [dict get $d L] { dict set L [lindex $l 0] [lindex $l 3] }
    # Section 1 (all sections carry the same values; checked below): leading principal minors.
    set k [dict create]
    foreach c [dict get $d K] {
        lassign [dict get $sec [lindex $c 0]] a s
        lassign [dict get $sec [lindex $c 1]] b
        dict set k $s [lsort -integer [list $a $b]] [lindex $c 2]
    }
    set k1 [dict get $k 1]
    set same [expr {[llength [lsort -unique [lmap s [dict keys $k] {dict get $k $s}]]] == 1}]
    set a [dict get $k1 {1 2}]; set b [dict get $k1 {1 3}]; set c [dict get $k1 {2 3}]
    set m2 [expr {1.0 - $a * $a}]
    set m3 [expr {1.0 + 2.0 * $a * $b * $c - $a * $a - $b * $b - $c * $c}]
    list $same [expr {$m2 > 0}] [expr {$m3 > 0}] [llength [lsort -unique [dict values $L]]]
} -result {1 1 1 1}

test gen_nets-5.4 {rlc_tree: trunk inductance within 2 % of the numerical Neumann integral} -constraints kit -body {
    set d [read_sp2 [file join $cases rlc_tree.sp]]
    set n [llength [dict get $d L]]
    set w [lef_value met5 WIDTH]; set t [lef_value met5 THICKNESS]
    # Trunk R: the resistors that feed an inductor.
    set feeds [dict create]
    foreach l [dict get $d L] { dict set feeds [lindex $l 1] 1 }
    set rt 0.0
    foreach r [dict get $d R] { if {[dict exists $feeds [lindex $r 1]]} { set rt [expr {$rt + [lindex $r 2]}] } }
    set len [expr {$rt * $w / [lef_value met5 RESISTANCE]}]
    set Lnum [neumann [expr {$len * 1e-6}] [expr {[gmd $w $t 0.0] * 1e-6}]]
    set bad 0
    foreach l [dict get $d L] { if {![close_to [expr {[lindex $l 3] * $n}] $Lnum 0.02]} { incr bad } }
    list [format %.0f $len] $bad
} -result {1000 0}

# --- SPICE and SPEF are the same net --------------------------------------------------------------

foreach net $newnets {
    # Guards SPICE/SPEF agreement of the new nets; fails if an element, value, pin or total differs.
    test gen_nets-4.3.$net "$net: SPEF has the SPICE copy's R, L, C and coupling C one for one (K: SPICE only)" -body {
        set a [read_sp2 [file join $cases $net.sp]]
        set b [read_spef2 [file join $cases $net.spef]]
        set bad 0
        foreach x [dict get $a R] y [dict get $b R] {
            if {[lrange $x 0 1] ne [lrange $y 0 1] || ![close_to [lindex $x 2] [lindex $y 2] 1e-12]} { incr bad }
        }
        foreach x [dict get $a L] y [dict get $b L] {
            if {[lrange $x 1 2] ne [lrange $y 0 1] || ![close_to [lindex $x 3] [lindex $y 2] 1e-12]} { incr bad }
        }
        foreach k {C CC} {
            foreach x [dict get $a $k] y [dict get $b $k] {
                if {[lrange $x 0 1] ne [lrange $y 0 1] || ![close_to [lindex $x 2] [lindex $y 2] 1e-12]} { incr bad }
            }
        }
        set ct [expr {[sum [dict get $a C] 2] + [sum [dict get $a CC] 2]}]
        set spins [lmap p [dict get $b pins] {lindex $p 0}]
        list [expr {[llength [dict get $a R]] == [llength [dict get $b R]]}] \
            [expr {[llength [dict get $a L]] == [llength [dict get $b L]]}] \
            [expr {[llength [dict get $a C]] == [llength [dict get $b C]] && [llength [dict get $a CC]] == [llength [dict get $b CC]]}] \
            $bad [close_to [dict get $b total] $ct 1e-9] [expr {$spins eq [dict get $a pins]}]
    } -result {1 1 1 0 1 1}
}

# --- ngspice runs every SPICE copy ----------------------------------------------------------------
# A ramp through 100 ohm at drv_Y, every other line's driver held at 0 V through 100 ohm; after
# 5 ns every sink of drv_Y's wire sits at the supply and every quiet line's far end at 0 V.

set ngdir [file join $work ngspice]
file mkdir $ngdir
set f [open [file join $ngdir .spiceinit] w]; puts $f "set num_threads=1"; close $f

proc ngspice_check {net} {
    set path [file join $::cases $net.sp]
    set pins [dict get [read_sp2 $path] pins]
    set deck [list "* ngspice reads $net" ".include $path" "Vin in 0 PWL(0 0 20p 0 70p 1.44)" "Rdrv in drv_Y 100"]
    foreach p $pins {
        if {$p ne "drv_Y" && [string match drv* $p]} { lappend deck "R$p $p 0 100" }
    }
    lappend deck "X1 [join $pins] $net" ".tran 1p 5n"
    foreach p $pins {
        if {[string match s* $p]} { lappend deck ".meas tran v_$p FIND v($p) AT=5n" }
    }
    lappend deck .end
    set f [open [file join $::ngdir $net.cir] w]; puts $f [join $deck \n]; close $f
    set rc [catch {exec -ignorestderr sh -c "cd [list $::ngdir] && exec ngspice -b $net.cir" 2>@1} out]
    # Line k > 1 of a bus ends at sk_A and is quiet; every other sink is on drv_Y's wire.
    set vals {}
    foreach p $pins {
        if {![string match s* $p]} continue
        if {![regexp -line "^v_[string tolower $p]\\s*=\\s*(\\S+)" $out -> v]} { return "$net: no value for $p: $out" }
        set quiet [expr {$p ne "s1_A" && "drv2_Y" in $pins}]
        lappend vals $p [expr {$quiet ? (abs($v) < 1e-3 ? "0V" : $v) : (abs($v - 1.44) < 1e-3 ? "1.44V" : $v)}]
    }
    return [list $rc [regexp -all -line {^Error|^ERROR|[Ww]arning} $out] $vals]
}

# Guards that ngspice runs every SPICE copy; fails on an ngspice error or warning, or a sink that
# does not settle to the supply (driven wire) or to 0 V (quiet line).
test gen_nets-6.1 {ngspice runs each new SPICE copy: no error, sinks settle} -constraints ngspice -body {
    set out {}
    foreach net $newnets { lappend out $net [ngspice_check $net] }
    set out
} -result {ladder {0 0 {s1_A 1.44V}} mesh {0 0 {s1_A 1.44V s2_A 1.44V s3_A 1.44V}} mesh_long {0 0 {s1_A 1.44V}} coupled2 {0 0 {s1_A 1.44V s2_A 0V}} coupled3 {0 0 {s1_A 1.44V s2_A 0V s3_A 0V}} rlc_tree {0 0 {s1_A 1.44V s2_A 1.44V s3_A 1.44V}}}

# --- sta reads every new SPEF ---------------------------------------------------------------------
# One process per net: the net in a Verilog netlist where each *CONN pin is a pin of an hd inv_2
# (Y for a driver, A for a sink); read_spef must print no warning. sta drops *INDUC, so on the RLC
# nets it sees each line cut after its first resistor and reports the drivers as partially
# annotated (measured, not a failure); the RC nets must be fully annotated.

proc sta_check {net} {
    set spef [file join $::cases $net.spef]
    set d [read_spef2 $spef]
    set ins {}; set outs {}; set cells {}
    foreach p [dict get $d pins] {
        lassign $p pin dir
        lassign [split $pin _] inst port
        if {$port eq "Y"} {
            lappend ins in_$inst
            lappend cells "  sky130_fd_sc_hd__inv_2 $inst (.A(in_$inst), .Y($net));"
        } else {
            lappend outs out_$inst
            lappend cells "  sky130_fd_sc_hd__inv_2 $inst (.A($net), .Y(out_$inst));"
        }
    }
    set dir [file join $::work sta $net]
    file mkdir $dir
    set v "module top ([join [concat $ins $outs] {, }]);\n"
    foreach p $ins { append v "  input $p;\n" }
    foreach p $outs { append v "  output $p;\n" }
    append v "  wire $net;\n[join $cells \n]\nendmodule\n"
    set f [open [file join $dir top.v] w]; puts -nonewline $f $v; close $f
    set f [open [file join $dir check.tcl] w]
    puts $f [list read_liberty [::wovel::sta::liberty hd]]
    puts $f [list read_verilog [file join $dir top.v]]
    puts $f "link_design top"
    puts $f [list read_spef $spef]
    puts $f "report_parasitic_annotation -report_unannotated"
    close $f
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir check.tcl] 2>@1} out]
    set warn [regexp -all -line {Warning|Error} $out]
    regexp {Found (\d+) partially unannotated} $out -> partial
    # A driver listed as unannotated (not just partially) means the net was not found in the SPEF.
    set lost 0
    regexp {Found \d+ unannotated drivers\.\n(.*?)Found \d+ partially} $out -> unl
    foreach p $ins {
        set inst [string range $p 3 end]
        if {[regexp -line "^ $inst/Y$" $unl]} { incr lost }
    }
    return [list $rc $warn $lost $partial]
}

foreach net $newnets {
    set want [expr {$net in {ladder mesh mesh_long} ? {0 0 0 0} : {0 0 0 *}}]
    # Guards the SPEF copies for sta; fails on any sta warning, a net sta cannot find, or (RC nets)
    # partial annotation.
    test gen_nets-7.1.$net "sta reads $net.spef with no warning" -constraints {kit sta} -body {
        sta_check $net
    } -match glob -result $want
}

file delete -force $work

cleanupTests
