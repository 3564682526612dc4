# The CI sample of issue 8, sourced by the test files that check written libraries: the cells
# inv_2 (negative unate), buf_8 and clkbuf_4 (positive unate), xor2_1 (non-unate pins, both
# senses) and the mapping cells nand2_1 and nor2_1 (Yosys/ABC needs them), characterised afresh
# on a REDUCED grid: 9 input transitions x 7 loads (make liberty writes the full 9 x 9
# libraries); 9 x 5 missed check 2 by up to 6.9 % between load lines (hd inv_2 cell_fall). The characterisation
# leaves out of the written library every cell whose tables miss the kit-median bound (buf_8 in
# both libraries does: its rise and fall transitions), so the sample also exercises that gate.
# One characterisation per library serves every test file of a run: the run folder sits in the
# test runner's scratch root, and a second file finds every deck done there (same deck text,
# complete log) instead of simulating.
namespace eval ::sample {
    variable cells {inv_2 buf_8 clkbuf_4 xor2_1 nand2_1 nor2_1}
    variable grid 9x7
}

# The written library of FAMILY (its characterisation report beside it: the same name, .json).
proc ::sample::library {family} {
    variable cells
    variable grid
    # The runner's scratch root (tests/all.tcl exports it); a file run alone uses its parent folder.
    set root [expr {[info exists ::env(WOVEL_TEST_SCRATCH)] ? $::env(WOVEL_TEST_SCRATCH) : [file dirname [pwd]]}]
    set dir [file join $root liberty_sample]
    set out [file join $dir wovel_${family}_sample$grid.lib]
    ::wovel::char::characterize -lib $family -cells $cells -grid $grid -out $out \
        -report [file rootname $out].json -rundir [file join $dir run_$family] -workers [::wovel::pool::default_workers]
    return $out
}
