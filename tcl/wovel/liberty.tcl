# Liberty library header: the library-level attributes that define the timing conventions
# (units, delay and slew thresholds, slew derate, nominal corner). The benches derive their
# input ramps and measurement thresholds from these values at run time, so a threshold is never
# typed twice. Cell groups are never read: a library is 12-70 MB, its header a few kB.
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
}

# Read the library-level simple and complex attributes of the Liberty file PATH (.lib or .lib.gz)
# up to its first `cell (` group. Returns a dict: name -> value, quotes stripped, numbers as
# numbers (integral values as integers: capacitive_load_unit is {1 pf}); complex attributes
# `name (a, b)` -> list {a b}; `define` and `voltage_map` -> list of such lists. Nested groups
# (operating_conditions, wire_load, templates) are skipped. The key `library` holds the name.
proc ::wovel::liberty::read_header {path} {
    variable required
    variable repeated
    if {![file readable $path]} {
        return -code error -errorcode {WOVEL LIBERTY NOFILE} "Liberty file not readable: $path"
    }
    set ch [open $path rb]
    try {
        if {[string match *.gz $path]} { zlib push gunzip $ch }
        fconfigure $ch -translation auto -encoding iso8859-1
        # Read in blocks until the first cell group; the header never needs the rest.
        set text ""
        set stop -1
        while {![eof $ch]} {
            append text [read $ch 65536]
            if {[regexp -indices -line {^\s*cell\s*\(} $text m]} {
                set stop [lindex $m 0]
                break
            }
        }
    } on error {msg} {
        return -code error -errorcode {WOVEL LIBERTY READ} "cannot read Liberty file $path: $msg"
    } finally {
        close $ch
    }
    if {$stop >= 0} { set text [string range $text 0 $stop-1] }
    # Comments and backslash line continuations carry no attributes.
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\s*\n} $text { } text

    set hdr [dict create]
    set depth 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$depth == 0 && [regexp {^library\s*\(\s*"?([^")]*)"?\s*\)\s*\{} $line -> name]} {
            dict set hdr library $name
            incr depth
            continue
        }
        if {$depth == 1} {
            if {[regexp {^(\w+)\s*:\s*(.*?)\s*;?$} $line -> name value]} {
                dict set hdr $name [Value $value]
            } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;?$} $line -> name args]} {
                set vals {}
                foreach a [split $args ,] { lappend vals [Value $a] }
                if {$name in $repeated} {
                    dict lappend hdr $name $vals
                } else {
                    dict set hdr $name $vals
                }
            }
        }
        # Group openings and closings (possibly on one line) only move the depth.
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
    }
    if {![dict exists $hdr library]} {
        return -code error -errorcode {WOVEL LIBERTY SYNTAX} \
            "no library group found in Liberty file $path"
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
