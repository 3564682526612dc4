# Wovel: SPICE-in, SPICE-out RC wire reducer for sky130 sign-off.
# Every other .tcl file in this folder is one part of the package; they are sourced in name order
# so that a new part needs no edit here.
package require Tcl 8.6
namespace eval ::wovel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file dirname [file normalize [info script]]]
}
foreach ::wovel::_f [lsort [glob -directory $::wovel::libdir *.tcl]] {
    if {[file tail $::wovel::_f] in {pkgIndex.tcl wovel.tcl}} continue
    source $::wovel::_f
}
unset ::wovel::_f
package provide wovel 0.1
