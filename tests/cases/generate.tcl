# Regenerates the committed test nets (tree, line) from the tech LEF of the product corner.
# usage: tclsh tests/cases/generate.tcl OUTDIR ?-corner CORNER?   (needs PDK_ROOT)
# The package is found next to this checkout, so a stale installed copy never writes the cases.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $root tcl] [file join $root ext]]
package require wovel
exit [::wovel::gen::main $argv]
