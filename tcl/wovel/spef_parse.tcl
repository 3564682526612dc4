# Reader of one net of an IEEE 1481 SPEF file into the shared net model (see spice_parse.tcl).
# Pins are the *CONN entries, the driver (direction O) first, then the rest in file order.
# Coupling capacitance to a node of another net is grounded (as OpenSTA does at factor 1).
namespace eval ::wovel {}

proc ::wovel::spef_value {path num text} {
    # A triplet best:typ:worst; sign-off at the slow corner takes the worst.
    set parts [split $text :]
    set v [lindex $parts end]
    if {![string is double -strict $v]} { input_error $path $num "not a number: '$text'" }
    return [expr {double($v)}]
}

proc ::wovel::read_spef_net {path args} {
    set opts [dict merge {-net ""} $args]
    if {![file readable $path]} {
        return -code error -errorcode {WOVEL INPUT} "$path: cannot read file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set cscale ""
    set rscale ""
    set delim :
    set map {}
    set section header
    set want [dict get $opts -net]
    set net ""
    set cur ""
    set found {}
    set num 0
    foreach raw [split $text \n] {
        incr num
        set line [string trim $raw]
        # '//' starts a comment in SPEF.
        regsub {//.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set key [lindex $w 0]
        switch -exact -- $key {
            *C_UNIT {
                set cscale [spef_unit $path $num $w {PF 1e-12 FF 1e-15}]
                continue
            }
            *R_UNIT {
                set rscale [spef_unit $path $num $w {OHM 1.0 KOHM 1e3}]
                continue
            }
            *T_UNIT { spef_unit $path $num $w {NS 1e-9 PS 1e-12 US 1e-6}; continue }
            *L_UNIT { spef_unit $path $num $w {HENRY 1.0 MH 1e-3 UH 1e-6}; continue }
            *DELIMITER { set delim [lindex $w 1]; continue }
            *NAME_MAP { set section namemap; continue }
            *PORTS - *PHYSICAL_PORTS { set section ports; continue }
            *D_NET {
                if {$cscale eq "" || $rscale eq ""} {
                    input_error $path $num "*D_NET before *C_UNIT and *R_UNIT"
                }
                set name [spef_node $path $num $map [lindex $w 1] $delim]
                lappend found $name
                set section dnet
                if {$cur eq "" && $net eq "" && ($want eq "" || $name eq $want)} {
                    set cur [dict create name $name line $num conn {} caps {} res {}]
                }
                continue
            }
            *R_NET - *RI_NET - *D_PNET - *R_PNET {
                input_error $path $num "$key is not supported: only detailed nets (*D_NET)"
            }
            *CONN - *CAP - *RES {
                if {$section ni {dnet conn cap res}} { input_error $path $num "$key outside a *D_NET" }
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *INDUC {
                input_error $path $num "*INDUC is not supported: Wovel reads RC nets"
            }
            *END {
                if {$section ni {dnet conn cap res}} { input_error $path $num "*END outside a *D_NET" }
                if {$cur ne "" && $net eq ""} { set net $cur }
                set section header
                continue
            }
        }
        switch -- $section {
            namemap {
                if {[llength $w] != 2 || ![string match {\**} $key]} {
                    input_error $path $num "bad *NAME_MAP entry '$line'"
                }
                dict set map [string range $key 1 end] [lindex $w 1]
            }
            conn {
                if {$cur eq "" || $net ne ""} continue
                if {$key ni {*P *I}} { input_error $path $num "bad *CONN entry '$line'" }
                set pin [spef_node $path $num $map [lindex $w 1] $delim]
                set dir [lindex $w 2]
                if {$dir ni {I O B}} { input_error $path $num "bad direction '$dir' for pin '$pin'" }
                dict lappend cur conn [list $pin $dir $num]
            }
            cap {
                if {$cur eq "" || $net ne ""} continue
                if {[llength $w] == 3} {
                    set a [spef_node $path $num $map [lindex $w 1] $delim]
                    dict lappend cur caps [list $a 0 [expr {[spef_value $path $num [lindex $w 2]] * $cscale}] $num]
                } elseif {[llength $w] == 4} {
                    set a [spef_node $path $num $map [lindex $w 1] $delim]
                    set b [spef_node $path $num $map [lindex $w 2] $delim]
                    dict lappend cur caps [list $a $b [expr {[spef_value $path $num [lindex $w 3]] * $cscale}] $num]
                } else {
                    input_error $path $num "bad *CAP entry '$line'"
                }
            }
            res {
                if {$cur eq "" || $net ne ""} continue
                if {[llength $w] != 4} { input_error $path $num "bad *RES entry '$line'" }
                set a [spef_node $path $num $map [lindex $w 1] $delim]
                set b [spef_node $path $num $map [lindex $w 2] $delim]
                set r [expr {[spef_value $path $num [lindex $w 3]] * $rscale}]
                if {$r <= 0} { input_error $path $num "resistor $key between '$a' and '$b' must be > 0 (got $r)" }
                if {$a eq $b} { input_error $path $num "resistor $key connects '$a' to itself" }
                dict lappend cur res [list $a $b $r $num]
            }
            dnet {
                input_error $path $num "unexpected '$key' in *D_NET (expected *CONN, *CAP, *RES or *END)"
            }
            header - ports { }
        }
    }
    if {$cur ne "" && $net eq ""} {
        input_error $path [dict get $cur line] "missing *END for *D_NET '[dict get $cur name]'"
    }
    if {$net eq ""} {
        if {$want ne ""} {
            return -code error -errorcode {WOVEL INPUT} "$path: no *D_NET named '$want' (found: [join $found {, }])"
        }
        return -code error -errorcode {WOVEL INPUT} "$path: no *D_NET found"
    }
    set name [dict get $net name]
    if {![llength [dict get $net conn]]} { input_error $path [dict get $net line] "net '$name' has no *CONN pins" }
    set driver ""
    set pins {}
    foreach c [dict get $net conn] {
        lassign $c pin dir
        if {$driver eq "" && $dir eq "O"} { set driver $pin } else { lappend pins $pin }
    }
    if {$driver eq ""} { set driver [lindex $pins 0]; set pins [lrange $pins 1 end] }
    set pins [linsert $pins 0 $driver]
    set node_line {}
    foreach c [dict get $net conn] { dict set node_line [lindex $c 0] [lindex $c 2] }
    set elements {}
    set ours [dict create]
    foreach p $pins { dict set ours $p 1 }
    foreach r [dict get $net res] {
        lassign $r a b value rnum
        foreach n [list $a $b] {
            dict set ours $n 1
            if {![dict exists $node_line $n]} { dict set node_line $n $rnum }
        }
        lappend elements [list R $a $b $value $rnum]
    }
    foreach c [dict get $net caps] {
        lassign $c a b value cnum
        # A node is this net's when it is a pin, is on a resistor, or carries the net's prefix.
        set mine {{n} {
            upvar 1 ours ours name name delim delim
            expr {[dict exists $ours $n] || [string match "$name$delim*" $n]}
        }}
        if {![apply $mine $a]} {
            if {$b eq "0" || ![apply $mine $b]} {
                input_error $path $cnum "capacitance on node '$a' that is not part of net '$name'"
            }
            lassign [list $b $a] a b
        }
        if {$b ne "0" && ![apply $mine $b]} { set b 0 }
        if {![dict exists $node_line $a]} { dict set node_line $a $cnum }
        if {$value < 0} { input_error $path $cnum "negative capacitance $value on '$a'" }
        if {$value == 0} continue
        lappend elements [list C $a $b $value $cnum]
    }
    return [::wovel::finish_net [dict create name $name file $path format spef pins $pins \
        elements $elements node_line $node_line line [dict get $net line]]]
}

proc ::wovel::spef_unit {path num words table} {
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]} {
        input_error $path $num "bad unit line '[join $words]'"
    }
    set u [string toupper [lindex $words 2]]
    if {![dict exists $table $u]} {
        input_error $path $num "unknown unit '[lindex $words 2]' in [lindex $words 0] (known: [join [dict keys $table] {, }])" UNIT
    }
    return [expr {[lindex $words 1] * [dict get $table $u]}]
}

# "*12:5" -> "<name of 12>:5"; names without '*' stay as they are.
proc ::wovel::spef_node {path num map token delim} {
    if {[catch {spef_name $map $token $delim} name]} { input_error $path $num $name }
    return $name
}

proc ::wovel::spef_name {map token delim} {
    if {[string index $token 0] ne "*"} { return $token }
    set rest [string range $token 1 end]
    set i [string first $delim $rest]
    if {$i < 0} { set id $rest; set tail "" } else {
        set id [string range $rest 0 [expr {$i - 1}]]
        set tail [string range $rest $i end]
    }
    if {[dict exists $map $id]} { return "[dict get $map $id]$tail" }
    if {[string is digit -strict $id]} {
        return -code error -errorcode {WOVEL INPUT} "name map has no entry *$id (in '$token')"
    }
    return $token
}

# Read by the file's kind: SPEF when it says so in its first keyword, else SPICE.
proc ::wovel::read_net {path args} {
    if {![file readable $path]} {
        return -code error -errorcode {WOVEL INPUT} "$path: cannot read file"
    }
    set f [open $path r]
    set head [read $f 4096]
    close $f
    if {[regexp {^\s*(//[^\n]*\n\s*)*\*SPEF} $head] || [string match -nocase *.spef $path]} {
        set o [dict create]
        if {[dict exists $args -net]} { dict set o -net [dict get $args -net] }
        return [read_spef_net $path {*}$o]
    }
    return [read_spice_net $path {*}$args]
}
