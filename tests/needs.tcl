# What the tests of a file need to run, and what happens without it: a test whose input is
# missing fails and names the input; it is never skipped and never passes. A test file sources
# this, then declares per constraint what its tests need:
#     ::needs::gate kit {hd hdll ngspice}
# and marks those tests `-constraints kit` as before. With everything present the constraint is
# set and nothing changes. With an input missing, the constraint is off (so a file's setup under
# `if {[testConstraint kit]}` does not run), a line `needs: FILE: CONSTRAINT: WHAT` is printed,
# and every test marked with that constraint runs as a failure whose error names what is missing.
# Inputs: hd, hdll (the libraries' Liberty, netlist and cell LEF, and the corner's model file
# under $PDK_ROOT), rcx (the corner's tech LEF and OpenRCX rules), ngspice, sta, yosys (on PATH),
# spec (the sign-off specification beside the checkout).
namespace eval ::needs {
    variable gated [dict create]
}

# The text of each missing input in WHAT (empty when all are there).
proc ::needs::missing {what} {
    set out {}
    foreach w $what {
        switch -- $w {
            hd - hdll {
                if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { lappend out "$w: PDK_ROOT is not set"; continue }
                set lib [dict get $::wovel::config::library $w]
                foreach rel [list [dict get $lib liberty] [dict get $lib netlist] [dict get $lib lef] \
                                 [lindex [dict get $::wovel::config::corner models] 0]] {
                    if {[catch {::wovel::config::pdk_path $rel} e]} { lappend out "$w: $e"; break }
                }
            }
            rcx {
                if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { lappend out "rcx: PDK_ROOT is not set"; continue }
                set pair [dict get $::wovel::config::rc_pair [dict get $::wovel::config::corner name]]
                foreach k {techlef rcx} {
                    if {[catch {::wovel::config::pdk_path [dict get $pair $k]} e]} { lappend out "rcx: $e"; break }
                }
            }
            ngspice - sta - yosys {
                if {[auto_execok $w] eq ""} { lappend out "$w: not on PATH" }
            }
            spec {
                if {[spec_file] eq ""} { lappend out "spec: no shared/spec/signoff.tcl beside the checkout or its origin (or WOVEL_SPEC_FILE)" }
            }
            default { error "unknown input \"$w\" (hd hdll rcx ngspice sta yosys spec)" }
        }
    }
    return $out
}

# The sign-off specification beside the checkout (or beside the repository a scratch clone was
# cloned from; or WOVEL_SPEC_FILE when set); "" when there is none.
proc ::needs::spec_file {} {
    if {[info exists ::env(WOVEL_SPEC_FILE)] && $::env(WOVEL_SPEC_FILE) ne ""} {
        return [expr {[file readable $::env(WOVEL_SPEC_FILE)] ? $::env(WOVEL_SPEC_FILE) : ""}]
    }
    set root $::wovel::root
    set f [file join [file dirname $root] shared spec signoff.tcl]
    if {[file readable $f]} { return $f }
    if {![catch {exec git -C $root config --get remote.origin.url} origin] && [file isdirectory $origin]} {
        set f [file join [file dirname [file normalize $origin]] shared spec signoff.tcl]
        if {[file readable $f]} { return $f }
    }
    return ""
}

# Declare that the tests marked CONSTRAINT need WHAT; returns the missing inputs' text.
proc ::needs::gate {constraint what} {
    variable gated
    set miss [missing $what]
    ::tcltest::testConstraint $constraint [expr {![llength $miss]}]
    if {[llength $miss]} {
        dict set gated $constraint [join $miss {; }]
        puts "needs: [file tail [info script]]: $constraint: [join $miss {; }]"
        Wrap
    }
    return $miss
}

# Replace the imported `test` by one that turns a test marked with a gated constraint into a
# failure naming what is missing (its own body, setup and expected codes dropped).
proc ::needs::Wrap {} {
    variable wrapped
    if {[info exists wrapped]} return
    set wrapped 1
    catch {rename ::test {}}
    proc ::test {name desc args} {
        if {[llength $args] % 2 == 0 && [string match -* [lindex $args 0]] && [dict exists $args -constraints]} {
            set cs [dict get $args -constraints]
            set hit [lmap c $cs {expr {[dict exists $::needs::gated $c] ? $c : [continue]}}]
            if {[llength $hit]} {
                set why [join [lmap c $hit {dict get $::needs::gated $c}] {; }]
                set o [dict remove $args -setup -cleanup -returnCodes -match -output -errorOutput -body]
                dict set o -constraints [lmap c $cs {expr {$c in $hit ? [continue] : $c}}]
                dict set o -body [list error "needs $why"]
                return [uplevel 1 [list ::tcltest::test $name $desc {*}$o]]
            }
        }
        uplevel 1 [list ::tcltest::test $name $desc {*}$args]
    }
}
