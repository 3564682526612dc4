# Independent moments of an RC tree by the O(n) path walk (reduction-math.md, "Trees in O(n)"):
#   m_j(v) = m_j(parent) - R(parent,v) * sum_{k in subtree(v)} C_k m_{j-1}(k), m_0 = 1,
# with the driver behind rdrive as the root's parent. It shares no code with the MNA kernel, so
# it can catch an assembly or solver fault there. Only grounded capacitors on a resistor tree.
namespace eval ::wovel {}

proc ::wovel::tree_moments {net K {rdrive 0.0}} {
    set file [dict get $net file]
    set adj [dict create]
    set cap [dict create]
    foreach n [dict get $net nodes] { dict set adj $n {}; dict set cap $n 0.0 }
    foreach e [dict get $net elements] {
        lassign $e kind a b value line
        if {$kind eq "R"} {
            if {$a eq "0" || $b eq "0"} { input_error $file $line "tree walk: resistor to ground, not a tree" TREE }
            dict lappend adj $a [list $b $value]
            dict lappend adj $b [list $a $value]
        } else {
            if {$a ne "0" && $b ne "0"} { input_error $file $line "tree walk: floating capacitor between '$a' and '$b'" TREE }
            set n [expr {$a eq "0" ? $b : $a}]
            dict set cap $n [expr {[dict get $cap $n] + $value}]
        }
    }
    # Breadth-first order from the driver; a second visit means a resistor loop.
    set root [dict get $net driver]
    set order [list $root]
    set parent [dict create $root ""]
    set rpar [dict create $root $rdrive]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set v [lindex $order $i]
        set used 0
        foreach nb [dict get $adj $v] {
            lassign $nb u r
            if {$u eq [dict get $parent $v]} {
                if {[incr used] > 1} {
                    input_error $file [dict get [dict get $net node_line] $v] "tree walk: parallel resistors into '$v', not a tree" TREE
                }
                continue
            }
            if {[dict exists $parent $u]} {
                input_error $file [dict get [dict get $net node_line] $u] "tree walk: resistor loop through '$u', not a tree" TREE
            }
            dict set parent $u $v
            dict set rpar $u $r
            lappend order $u
        }
    }
    set m [dict create]
    foreach v $order { dict set m $v [list 1.0] }
    set rev [lreverse $order]
    for {set j 1} {$j <= $K} {incr j} {
        # Subtree sums of C_k m_{j-1}(k), leaves first.
        set down [dict create]
        foreach v $order { dict set down $v 0.0 }
        foreach v $rev {
            set s [expr {[dict get $down $v] + [dict get $cap $v] * [lindex [dict get $m $v] end]}]
            dict set down $v $s
            set p [dict get $parent $v]
            if {$p ne ""} { dict set down $p [expr {[dict get $down $p] + $s}] }
        }
        foreach v $order {
            set p [dict get $parent $v]
            set base [expr {$p eq "" ? 0.0 : [lindex [dict get $m $p] $j]}]
            dict lappend m $v [expr {$base - [dict get $rpar $v] * [dict get $down $v]}]
        }
    }
    set out [dict create]
    foreach p [dict get $net pins] { dict set out $p [dict get $m $p] }
    return $out
}
