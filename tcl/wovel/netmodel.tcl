# The net as Tcl sees it: the C++ readers (ext/spice_reader.cpp, ext/spef_reader.cpp) hold the
# elements behind a handle; Tcl keeps a dict of what the command layer and the reports need:
#   handle name file format line pins driver pin_directions pin_kinds pin_lines nnodes nres ncap
#   nind nmut nvccs total_r total_c total_l warnings
namespace eval ::wovel {}

proc ::wovel::load_kernel {} {
    if {[catch {package require wovelkern} msg]} {
        return -code error -errorcode {WOVEL KERNEL} "cannot load the wovelkern extension (build it with 'make'): $msg"
    }
}

# read_net PATH ?-net NAME? ?-driver PIN? ?-allow_negative 0|1?
# SPEF when the file says so in its first keyword (or is named *.spef), else SPICE.
proc ::wovel::read_net {path args} {
    load_kernel
    set opts [dict merge {-net "" -driver "" -allow_negative 0} $args]
    set kopts {}
    foreach k {-net -driver} {
        if {[dict get $opts $k] ne ""} { lappend kopts $k [dict get $opts $k] }
    }
    if {[is_spef $path]} {
        set h [::wovelkern::read_spef $path {*}$kopts]
    } else {
        set h [::wovelkern::read_spice $path {*}$kopts -allow_negative [dict get $opts -allow_negative]]
    }
    return [dict merge [dict create handle $h] [::wovelkern::net_info $h]]
}

proc ::wovel::is_spef {path} {
    if {[string match -nocase *.spef $path]} { return 1 }
    if {![file isfile $path] || [catch {open $path r} f]} { return 0 }
    set head [read $f 4096]
    close $f
    return [regexp {^\s*(//[^\n]*\n\s*)*\*SPEF} $head]
}

proc ::wovel::free_net {net} {
    ::wovelkern::net_delete [dict get $net handle]
}

proc ::wovel::sinks {net} {
    set out {}
    foreach p [dict get $net pins] { if {$p ne [dict get $net driver]} { lappend out $p } }
    return $out
}

proc ::wovel::driver_index {net} {
    return [lsearch -exact [dict get $net pins] [dict get $net driver]]
}

# Elements by node name (ground "0"): {R|C|L a b value line} ..., then {K idxA idxB k line} and
# {G outP outN ctlP ctlN siemens line} (small nets only; ext/README.md).
proc ::wovel::net_elements {net} {
    return [::wovelkern::net_elements [dict get $net handle]]
}

# Moments m0..mK from an ideal step at the driver (behind rdrive) to every pin, by the MNA
# kernel: dict pin -> {m0 .. mK}, in s^k.
# HELD: port indices held at 0 V (quiet lines; the reduction's `held`).
proc ::wovel::net_moments {net K rdrive {held {}}} {
    set out [dict create]
    set hold [expr {[llength $held] ? [list -hold $held] : {}}]
    foreach p [dict get $net pins] m [::wovelkern::moments [dict get $net handle] $rdrive $K {*}$hold] { dict set out $p $m }
    return $out
}

# The same moments by the O(n) tree walk (ext/treewalk.cpp), which shares no code with the MNA
# kernel: dict pin -> {m0 .. mK}. Only grounded capacitors on a resistor tree.
proc ::wovel::tree_moments {net K {rdrive 0.0}} {
    set out [dict create]
    foreach p [dict get $net pins] m [::wovelkern::tree_moments [dict get $net handle] $K $rdrive] { dict set out $p $m }
    return $out
}

# SPICE number rules of the reader, for option values (-rdrive 1k).
proc ::wovel::parse_spice_number {text} {
    load_kernel
    if {[catch {::wovelkern::parse_number spice $text} v]} {
        return -code error -errorcode {WOVEL NUMBER} "not a SPICE number: '$text'"
    }
    return $v
}
