# Regenerates the committed test nets (tests/cases/*.sp, *.spef but asym_tree and bad/) from the
# tech LEF and RCX rules of the product corner.
# usage: tclsh tests/cases/generate.tcl OUTDIR ?-corner CORNER?   (needs PDK_ROOT)
# The package is found next to this checkout, so a stale installed copy never writes the cases.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl] [file join $root ext]]
package require wovel
exit [::wovel::gen::main $argv]
