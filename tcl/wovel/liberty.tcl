# Liberty library header: the library-level attributes that define the timing conventions
# (units, delay and slew thresholds, slew derate, nominal corner). The benches derive their
# input ramps and measurement thresholds from these values at run time, so a threshold is never
# typed twice. The cells' pins, functions and timing tables (read_cells, family_cells) for the
# pair check and the table comparisons. One reader: ::wovelkern::read_liberty (C++).
namespace eval ::wovel::liberty {
    # Attributes without which a bench cannot be set up from the header.
    variable required {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    # Complex attributes the header repeats (one line per defined name or supply): kept as a
    # list of value lists, where a single complex attribute is one value list.
    variable repeated {define voltage_map}
    # family_cells: family -> full name -> cell dict (or -> 1 when the library lacks the cell).
    variable cell_cache [dict create]
    variable cell_absent [dict create]
}

# Read the library-level simple and complex attributes of the Liberty file PATH (.lib or .lib.gz)
# up to its first `cell (` group, through the C++ reader (ext/liberty_reader.cpp, header-only
# mode: a .gz is decompressed only that far). Returns a dict: name -> value, quotes stripped,
# numbers as numbers (integral values as integers: capacitive_load_unit is {1 pf}); complex
# attributes `name (a, b)` -> list {a b}; `define` and `voltage_map` -> list of such lists. Nested
# groups (operating_conditions, wire_load, templates) are skipped. The key `library` holds the name.
proc ::wovel::liberty::read_header {path} {
    variable required
    variable repeated
    set lib [Read $path -header 1]
    set hdr [dict create library [lindex [dict get $lib args] 0]]
    foreach a [dict get $lib attributes] {
        lassign $a name kind values
        if {$kind eq "simple"} {
            dict set hdr $name [Value [lindex $values 0]]
        } else {
            set vals {}
            foreach v $values { lappend vals [Value $v] }
            if {$name in $repeated} {
                dict lappend hdr $name $vals
            } else {
                dict set hdr $name $vals
            }
        }
    }
    set missing {}
    foreach a $required {
        if {![dict exists $hdr $a] || ![string is double -strict [dict get $hdr $a]]} {
            lappend missing $a
        }
    }
    if {[llength $missing]} {
        return -code error -errorcode {WOVEL LIBERTY THRESHOLDS} \
            "Liberty file $path lacks header attribute(s): [join $missing {, }]"
    }
    return $hdr
}

# The library group of PATH from ::wovelkern::read_liberty (options passed on). A syntax error
# keeps the reader's "FILE:LINE: message" and gets the code {WOVEL LIBERTY SYNTAX}.
proc ::wovel::liberty::Read {path args} {
    if {![file readable $path] || [file isdirectory $path]} {
        return -code error -errorcode {WOVEL LIBERTY NOFILE} "Liberty file not readable: $path"
    }
    ::wovel::load_kernel
    try {
        return [::wovelkern::read_liberty $path {*}$args]
    } trap {WOVELKERN INPUT} {msg} {
        return -code error -errorcode {WOVEL LIBERTY SYNTAX} $msg
    }
}

# Cells CELLS (full names) of the Liberty file PATH: dict full name -> cell dict
#   area AREA
#   pg_pins {NAME {pg_type T ?voltage_name V?} ...}
#   pins {NAME {direction D ?function F? ?capacitance C? ?rise_capacitance C? ?fall_capacitance C?
#               ?max_capacitance C? timing {ARC ...}} ...}
# each ARC a dict: related_pin, timing_sense, timing_type (each where given), when (only if
# given), tables {KIND {template T ?index_1 {..}? ?index_2 {..}? values {{row} ...}} ...} with
# every table group of the arc (cell_rise, cell_fall, rise_transition, fall_transition, and any
# other). Numbers are doubles. A cell the file lacks is not in the result.
proc ::wovel::liberty::read_cells {path cells} {
    set lib [Read $path -cells $cells]
    set out [dict create]
    foreach g [dict get $lib groups] {
        if {[dict get $g type] ne "cell"} continue
        set name [lindex [dict get $g args] 0]
        dict set out $name [Cell $path $g]
    }
    return $out
}

proc ::wovel::liberty::Cell {path g} {
    set cell [dict create area {} pg_pins {} pins {}]
    foreach a [dict get $g attributes] {
        lassign $a name kind values line
        if {$name eq "area"} { dict set cell area [Number $path $line [lindex $values 0] area] }
    }
    foreach sub [dict get $g groups] {
        switch -- [dict get $sub type] {
            pg_pin {
                set d [dict create]
                foreach a [dict get $sub attributes] {
                    lassign $a name kind values
                    if {$name in {pg_type voltage_name}} { dict set d $name [lindex $values 0] }
                }
                foreach pin [dict get $sub args] { dict set cell pg_pins $pin $d }
            }
            pin {
                set d [Pin $path $sub]
                foreach pin [dict get $sub args] { dict set cell pins $pin $d }
            }
        }
    }
    return $cell
}

proc ::wovel::liberty::Pin {path g} {
    set d [dict create]
    foreach a [dict get $g attributes] {
        lassign $a name kind values line
        switch -- $name {
            direction - function { dict set d $name [lindex $values 0] }
            capacitance - rise_capacitance - fall_capacitance - max_capacitance - max_transition {
                dict set d $name [Number $path $line [lindex $values 0] $name]
            }
        }
    }
    set arcs {}
    foreach sub [dict get $g groups] {
        if {[dict get $sub type] ne "timing"} continue
        set arc [dict create]
        foreach a [dict get $sub attributes] {
            lassign $a name kind values
            if {$name in {related_pin timing_sense timing_type when sdf_cond}} {
                dict set arc $name [lindex $values 0]
            }
        }
        set tables [dict create]
        foreach t [dict get $sub groups] {
            set table [dict create template [lindex [dict get $t args] 0]]
            set isTable 0
            foreach a [dict get $t attributes] {
                lassign $a name kind values line
                switch -- $name {
                    index_1 - index_2 - index_3 {
                        dict set table $name [Numbers $path $line [join $values ,] $name]
                        set isTable 1
                    }
                    values {
                        set rows {}
                        foreach row $values { lappend rows [Numbers $path $line $row values] }
                        dict set table values $rows
                        set isTable 1
                    }
                }
            }
            if {$isTable} { dict set tables [dict get $t type] $table }
        }
        dict set arc tables $tables
        lappend arcs $arc
    }
    dict set d timing $arcs
    return $d
}

proc ::wovel::liberty::Number {path line text what} {
    set t [string trim $text]
    if {![string is double -strict $t] || [catch {expr {double($t)}} v]} {
        return -code error -errorcode {WOVEL LIBERTY VALUE} "$path:$line: $what: '$text' is not a number"
    }
    return $v
}

# "0.1, 0.2, 0.3" -> {0.1 0.2 0.3} as doubles.
proc ::wovel::liberty::Numbers {path line text what} {
    set out {}
    foreach x [split $text ,] { lappend out [Number $path $line $x $what] }
    return $out
}

# One attribute value: whitespace and quotes stripped; a number becomes its canonical Tcl form.
proc ::wovel::liberty::Value {v} {
    set v [string trim [string trim $v] \"]
    set v [string trim $v]
    if {[string is double -strict $v] && ![catch {expr {double($v)}} d]} {
        if {abs($d) < 1e15 && $d == floor($d)} { return [expr {wide($d)}] }
        return $d
    }
    return $v
}

# Header of the configured corner Liberty of a driver family (hd, hdll).
proc ::wovel::liberty::family_header {family} {
    if {![dict exists $::wovel::config::library $family]} {
        return -code error -errorcode {WOVEL LIBERTY FAMILY} \
            "unknown family \"$family\": expected one of $::wovel::config::families"
    }
    read_header [::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]]
}

# A family's Liberty, or an error naming the known families.
proc ::wovel::liberty::FamilyPath {family} {
    if {![dict exists $::wovel::config::library $family]} {
        return -code error -errorcode {WOVEL LIBERTY FAMILY} \
            "unknown library \"$family\": known libraries are [join $::wovel::config::families {, }]"
    }
    ::wovel::config::pdk_path [dict get $::wovel::config::library $family liberty]
}

# Full cell name: CELL as it stands when it has the family's prefix, else prefixed.
proc ::wovel::liberty::FullName {family cell} {
    set prefix [dict get $::wovel::config::library $family prefix]
    if {[string match $prefix* $cell]} { return $cell }
    return $prefix$cell
}

# read_cells of the family's corner Liberty, CELLS short (inv_2) or full names; each cell is read
# once per process (cells asked for later are read then, in one pass). Returns full name -> cell
# dict for the cells the library has.
proc ::wovel::liberty::family_cells {family cells} {
    variable cell_cache
    variable cell_absent
    set path [FamilyPath $family]
    set want {}
    foreach c $cells {
        set full [FullName $family $c]
        if {![dict exists $cell_cache $family $full] && ![dict exists $cell_absent $family $full]} {
            lappend want $full
        }
    }
    if {[llength $want]} {
        set got [read_cells $path [lsort -unique $want]]
        foreach full $want {
            if {[dict exists $got $full]} {
                dict set cell_cache $family $full [dict get $got $full]
            } else {
                dict set cell_absent $family $full 1
            }
        }
    }
    set out [dict create]
    foreach c $cells {
        set full [FullName $family $c]
        if {[dict exists $cell_cache $family $full]} { dict set out $full [dict get $cell_cache $family $full] }
    }
    return $out
}

# Operating conditions groups of the header of PATH: dict name -> {attribute value ...}.
proc ::wovel::liberty::operating_conditions {path} {
    set lib [Read $path -header 1]
    set out [dict create]
    foreach g [dict get $lib groups] {
        if {[dict get $g type] ne "operating_conditions"} continue
        set d [dict create]
        foreach a [dict get $g attributes] {
            lassign $a name kind values
            dict set d $name [Value [lindex $values 0]]
        }
        dict set out [lindex [dict get $g args] 0] $d
    }
    return $out
}
