# The net model shared by both readers, its checks, and its translation to the kernel's lists.
namespace eval ::wovel {}

# Common checks once a reader has its elements: node numbering with pins first (so kernel port
# k is pin k), and no node without a resistive path to the pins (its DC voltage would be
# undefined and G singular).
proc ::wovel::finish_net {net} {
    set file [dict get $net file]
    set pins [dict get $net pins]
    set seen {}
    foreach p $pins {
        if {$p eq "0"} { input_error $file [dict get $net line] "ground cannot be a pin of the net" }
        if {[dict exists $seen $p]} { input_error $file [dict get $net line] "pin '$p' listed twice" }
        dict set seen $p 1
    }
    if {![llength [dict get $net elements]]} {
        input_error $file [dict get $net line] "net '[dict get $net name]' has no R or C element"
    }
    set nodes $pins
    set index {}
    set i 0
    foreach p $pins { dict set index $p $i; incr i }
    foreach e [dict get $net elements] {
        foreach n [lrange $e 1 2] {
            if {$n ne "0" && ![dict exists $index $n]} {
                dict set index $n $i
                lappend nodes $n
                incr i
            }
        }
    }
    # Union-find over resistors; ground takes part so that a resistor to ground is a DC path.
    set parent [dict create 0 0]
    foreach n $nodes { dict set parent $n $n }
    foreach e [dict get $net elements] {
        if {[lindex $e 0] ne "R"} continue
        set a [uf_find parent [lindex $e 1]]
        set b [uf_find parent [lindex $e 2]]
        if {$a ne $b} { dict set parent $a $b }
    }
    set root [uf_find parent [lindex $pins 0]]
    foreach n $nodes {
        if {[uf_find parent $n] ne $root} {
            set where [expr {[dict exists $net node_line $n] ? [dict get $net node_line $n] : [dict get $net line]}]
            input_error $file $where "node '$n' is floating: no resistor path to pin '[lindex $pins 0]'" FLOATING
        }
    }
    dict set net nodes $nodes
    dict set net index $index
    if {![dict exists $net driver]} { dict set net driver [lindex $pins 0] }
    return $net
}

proc ::wovel::uf_find {parentVar n} {
    upvar 1 $parentVar parent
    while {[dict get $parent $n] ne $n} {
        set up [dict get $parent [dict get $parent $n]]
        dict set parent $n $up
        set n $up
    }
    return $n
}

proc ::wovel::set_driver {net pin} {
    if {$pin ni [dict get $net pins]} {
        return -code error -errorcode {WOVEL DRIVER} "[dict get $net file]: net '[dict get $net name]' has no pin '$pin' (pins: [join [dict get $net pins] {, }])"
    }
    dict set net driver $pin
    return $net
}

proc ::wovel::sinks {net} {
    set out {}
    foreach p [dict get $net pins] { if {$p ne [dict get $net driver]} { lappend out $p } }
    return $out
}

# Kernel form: nnodes, {i j ohm}, {i j farad} with ground -1, port indices (all pins, pin order).
proc ::wovel::kernel_net {net} {
    set index [dict get $net index]
    set rl {}
    set cl {}
    foreach e [dict get $net elements] {
        lassign $e kind a b value
        set i [expr {$a eq "0" ? -1 : [dict get $index $a]}]
        set j [expr {$b eq "0" ? -1 : [dict get $index $b]}]
        if {$i < 0} { lassign [list $j $i] i j }
        if {$kind eq "R"} { lappend rl [list $i $j $value] } else { lappend cl [list $i $j $value] }
    }
    set ports {}
    for {set k 0} {$k < [llength [dict get $net pins]]} {incr k} { lappend ports $k }
    return [list [llength [dict get $net nodes]] $rl $cl $ports]
}

proc ::wovel::driver_index {net} {
    return [lsearch -exact [dict get $net pins] [dict get $net driver]]
}
