# Guards the project's sign-off values against ../shared/spec/signoff.tcl (the only file that reads
# it is this test): corner, library paths, the Liberty header values as the product reads them
# from each library, the SDC the product writes, the stage netlist's receiver, gate limits and
# the corner-RC pairs. A changed product value, a misread header or a drifted spec fails here.
package require tcltest
namespace import ::tcltest::*
package require wovel

set root [file dirname [file dirname [file normalize [info script]]]]
# The spec sits beside the repository (CI lays shared/ there); a scratch clone of a work tree
# finds it beside the repository it was cloned from. Without it no comparison can be made: every
# test here fails naming it (tests/needs.tcl).
source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate spec {spec}
::needs::gate kit {spec hd hdll}
if {[testConstraint spec]} { source [::needs::spec_file] }

# Liberty values compare as numbers where both are numbers, else as words without case or spacing.
proc same {a b} {
    if {[llength $a] == [llength $b] && [llength $a] > 1} {
        foreach x $a y $b { if {![same $x $y]} { return 0 } }
        return 1
    }
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {double($a) == double($b)}] }
    return [string equal -nocase [string map {" " ""} $a] [string map {" " ""} $b]]
}
proc diffs {want have} {
    set out {}
    dict for {k v} $want {
        if {![dict exists $have $k]} { lappend out "$k missing" } elseif {![same $v [dict get $have $k]]} {
            lappend out "$k: spec '$v' product '[dict get $have $k]'"
        }
    }
    return $out
}

test spec-corner {corner name, models, temperature, supply} -constraints spec -body {
    diffs [dict get $spec corner] $::wovel::config::corner
} -result {}

test spec-libraries {Liberty paths and the netlists the benches simulate} -constraints spec -body {
    set out {}
    foreach fam {hd hdll} {
        set lib [dict get $::wovel::config::library $fam]
        if {[dict get $lib liberty] ne [dict get $spec library $fam liberty]} { lappend out "$fam liberty" }
        if {[dict get $lib netlist] ni [dict get $spec library $fam netlists]} { lappend out "$fam netlist" }
    }
    list $out $::wovel::config::families
} -result {{} {hd hdll}}

foreach fam {hd hdll} {
    test spec-header-$fam "header of the $fam Liberty as the product reads it" -constraints kit -body {
        diffs [dict get $spec header $fam] [::wovel::liberty::family_header $fam]
    } -result {}
}

test spec-header-negative {the header comparison sees a changed derate} -constraints kit -body {
    set h [::wovel::liberty::family_header hdll]
    dict set h slew_derate_from_library 1.0
    diffs [dict get $spec header hdll] $h
} -result {{slew_derate_from_library: spec '0.75' product '1.0'}}

# Fails when the product's driver or mapping cells drift from the spec's lists (the pair check's
# default set and the benches' drivers).
test spec-cells {driver cells and mapping cells} -constraints spec -body {
    list [expr {$::wovel::config::drivers eq [dict get $spec drivers]}] \
        [expr {$::wovel::config::mapping_cells eq [dict get $spec mapping_cells]}]
} -result {1 1}

test spec-sdc-values {the product's SDC values} -constraints spec -body {
    diffs [dict get $spec sdc] $::wovel::config::sdc
} -result {}

test spec-sdc-written {the SDC files the product writes carry the spec's input transitions} -constraints spec -body {
    set dir [makeDirectory sdc_out]
    set got {}
    foreach t [dict get $::wovel::config::sdc input_transitions] {
        ::wovel::sta::write_sdc [file join $dir s.sdc] $t
        set f [open [file join $dir s.sdc]]
        set text [read $f]
        close $f
        regexp -line {^set_input_transition (\S+) \[get_ports in\]$} $text -> v
        lappend got $v
    }
    list [same $got [dict get $spec sdc input_transitions]] $got
} -result {1 {0.05 0.2 0.8}}

test spec-receiver-written {the stage netlist uses the spec's receiver in each family} -constraints spec -body {
    set dir [makeDirectory v_out]
    set out {}
    foreach fam {hd hdll} {
        ::wovel::sta::write_verilog [file join $dir s.v] $fam n drv:Y {s1:A s2:A}
        set f [open [file join $dir s.v]]
        set text [read $f]
        close $f
        lappend out [regexp -all "sky130_fd_sc_${fam}__[dict get $spec sdc receiver] s\[12\] " $text]
    }
    set out
} -result {2 2}

test spec-limits {gate limits: every limit the specification and the product both name} -constraints spec -body {
    set out {}
    set keys [lmap k [dict keys [dict get $spec limit]] {expr {[dict exists $::wovel::config::limit $k] ? $k : [continue]}}]
    foreach k $keys {
        set want [dict get $spec limit $k]
        set have [dict get $::wovel::config::limit $k]
        if {[llength $want] == 1} {
            if {![same $want $have]} { lappend out "$k: spec '$want' product '$have'" }
        } elseif {[llength [diffs $want $have]] || [llength [diffs $have $want]]} {
            lappend out "$k: spec '$want' product '$have'"
        }
    }
    set out
} -result {}

# Where the project plants each fault of the specification (test file and test name).
set built_faults {
    spef_cap_x1000                        {faults.test fault-spef-cap-1}
    sink_ports_swapped_in_B               {faults.test fault-swap-1}
    order_cut_to_one_moment_on_long_mesh  {faults.test fault-mesh-cut-1}
    rise_fall_swapped_on_driver_arc       {liberty_faults.test liberty_faults-a}
    driver_transistor_length_doubled      {driver_fault.test driver-fault-2}
}

test spec-coverage {every limit, fault and corner of the specification is built or stands in the list of what is not built} -constraints spec -body {
    # Guards UNMET.md's completeness: a limit is built when the product's configuration holds it
    # (spec-limits compares the value), a fault when a test plants it (the named test exists), a
    # corner when it is the sign-off corner; anything else must be named by a row of
    # reports/unmet/not_built.rows, and a row there must not name what is built. Fails on a spec
    # item that is neither, or on a stale row.
    set nb [join [lindex [::wovel::unmet::read_rows [file join $root reports unmet not_built.rows]] 1] \n]
    set here [file join $root tests]
    set out {}
    dict for {k v} [dict get $spec limit] {
        set built [dict exists $::wovel::config::limit $k]
        set named [regexp "\\m$k\\M" $nb]
        if {$built && $named} { lappend out "limit $k is built and still named as not built" }
        if {!$built && !$named} { lappend out "limit $k: neither in the configuration nor named as not built" }
    }
    foreach f [dict get $spec faults] {
        set named [regexp "\\m$f\\M" $nb]
        if {[dict exists $built_faults $f]} {
            lassign [dict get $built_faults $f] file name
            if {![regexp -line "^\\s*test $name " [::wovel::read_file [file join $here $file]]]} { lappend out "fault $f: no test $name in $file" }
            if {$named} { lappend out "fault $f is planted and still named as not built" }
        } elseif {!$named} {
            lappend out "fault $f: planted by no test and not named as not built"
        }
    }
    dict for {c v} [dict get $spec corners] {
        if {$c eq [dict get $::wovel::config::corner name]} continue
        if {![regexp "\\m$c\\M" $nb]} { lappend out "corner $c: not built and not named" }
    }
    set out
} -result {}

test spec-rc-pairs {corner to interconnect-corner pairs} -constraints spec -body {
    set out {}
    dict for {corner pair} [dict get $spec rc_pair] {
        if {![dict exists $::wovel::config::rc_pair $corner]} { lappend out "$corner missing"; continue }
        set out [concat $out [diffs $pair [dict get $::wovel::config::rc_pair $corner]]]
    }
    set out
} -result {}


# Issue 8, check 6: the corner the characterisation finds from the kit's Liberty file names (the
# lowest-voltage corner both libraries ship) and the header every written library carries
# (written by the same code as every library, read back by the project's Liberty reader) against
# the spec: units, thresholds, derate, nominal corner. A misread header, a wrong corner or a
# writer that drops or changes an attribute fails here.
test spec-char-corner {the lowest-voltage corner both libraries ship is the spec's} -constraints kit -body {
    set c [::wovel::char::find_corner]
    list [dict get $c name] [expr {[dict get $c name] eq [dict get $spec corner name]}] \
        [same [dict get $c vdd] [dict get $spec corner vdd]] [same [dict get $c temperature] [dict get $spec corner temperature]]
} -result {ss_n40C_1v44 1 1 1}

foreach fam {hd hdll} {
    test spec-written-header-$fam "the header of a written $fam library" -constraints kit -body {
        set dir [makeDirectory written_header]
        set f [file join $dir $fam.lib]
        ::wovel::write_atomic $f "[join [::wovel::char::header_lines $fam {header only}] \n]\n\}\n"
        set h [::wovel::liberty::read_header $f]
        set oc [::wovel::liberty::operating_conditions $f]
        list [diffs [dict get $spec header $fam] $h] [dict keys $oc] \
            [same [dict get $oc [dict get $spec corner name] voltage] [dict get $spec corner vdd]] \
            [same [dict get $oc [dict get $spec corner name] temperature] [dict get $spec corner temperature]]
    } -result {{} ss_n40C_1v44 1 1}
}

cleanupTests
