# Reader of RC nets held in a SPICE .subckt. It yields the net model shared with the SPEF reader:
#   name file format pins driver nodes elements node_line
# elements: {kind n1 n2 value line}, kind R (ohm) or C (farad), ground is the node "0".
namespace eval ::wovel {}

# Physical lines joined with their '+' continuations; each logical line keeps the number of its
# first physical line so that errors point where the user looks.
proc ::wovel::spice_logical_lines {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    set num 0
    foreach raw [split $text \n] {
        incr num
        set line [string trimright $raw "\r"]
        # Inline comments: ';' anywhere, '$' when it starts a word (ngspice's rules).
        regsub {;.*$} $line {} line
        regsub {(^|[ \t])\$.*$} $line {} line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $out]} {
                ::wovel::input_error $path $num "continuation line '+' with nothing to continue"
            }
            lset out end 1 "[lindex $out end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend out [list $num $trimmed]
    }
    return $out
}

proc ::wovel::spice_node_name {name} {
    if {[string tolower $name] in {0 gnd}} { return 0 }
    return $name
}

# read_spice_net PATH ?-net NAME? ?-allow_negative 0|1?
# -allow_negative admits negative R and C: reduced decks are written with them on purpose.
proc ::wovel::read_spice_net {path args} {
    set opts [dict merge {-net "" -allow_negative 0} $args]
    if {![file readable $path]} {
        return -code error -errorcode {WOVEL INPUT} "$path: cannot read file"
    }
    set want [string tolower [dict get $opts -net]]
    set lines [spice_logical_lines $path]
    set net ""
    set names {}
    set in_subckt 0
    foreach entry $lines {
        lassign $entry num text
        set words [regexp -all -inline {\S+} $text]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$in_subckt} {
                input_error $path $num "nested .subckt inside '[dict get $cur name]' (line [dict get $cur line])"
            }
            if {[llength $words] < 3} { input_error $path $num ".subckt needs a name and at least one pin" }
            set in_subckt 1
            set pins {}
            foreach w [lrange $words 2 end] {
                if {[string match *=* $w]} {
                    input_error $path $num "subckt parameters are not supported: '$w'"
                }
                lappend pins [spice_node_name $w]
            }
            set cur [dict create name [lindex $words 1] line $num pins $pins elements {} node_line {}]
            foreach p $pins { dict set cur node_line $p $num }
            lappend names [lindex $words 1]
            continue
        }
        if {$head eq ".ends"} {
            if {!$in_subckt} { input_error $path $num ".ends without .subckt" }
            set in_subckt 0
            if {$net eq "" && ($want eq "" || [string tolower [dict get $cur name]] eq $want)} {
                set net $cur
            }
            continue
        }
        if {$head eq ".end"} break
        if {!$in_subckt} continue ;# testbench lines around the subckt are not the net
        set kind [string toupper [string index $head 0]]
        if {$kind ni {R C}} {
            input_error $path $num "unknown element '[lindex $words 0]' in subckt '[dict get $cur name]': an RC net holds only R and C"
        }
        if {[llength $words] < 4} {
            input_error $path $num "element '[lindex $words 0]' needs two nodes and a value"
        }
        set valtext [lindex $words 3]
        if {[regexp -nocase {^[rc]=(.*)$} $valtext -> v]} { set valtext $v }
        if {[catch {parse_spice_number $valtext} value]} {
            input_error $path $num "element '[lindex $words 0]': $value"
        }
        foreach w [lrange $words 4 end] {
            if {![regexp -nocase {^(m=1|tc1?=0|tc2=0)$} $w]} {
                input_error $path $num "element '[lindex $words 0]': unsupported parameter '$w'"
            }
        }
        set n1 [spice_node_name [lindex $words 1]]
        set n2 [spice_node_name [lindex $words 2]]
        if {$kind eq "R" && $value == 0} {
            input_error $path $num "resistor '[lindex $words 0]' has value 0: a short is not an RC element"
        }
        if {![dict get $opts -allow_negative] && $value < 0} {
            input_error $path $num "element '[lindex $words 0]' has negative value $value"
        }
        if {$kind eq "R" && $value <= 0 && ![dict get $opts -allow_negative]} {
            input_error $path $num "resistor '[lindex $words 0]' must be > 0"
        }
        if {$n1 eq $n2} {
            input_error $path $num "element '[lindex $words 0]' connects node '$n1' to itself"
        }
        foreach n [list $n1 $n2] {
            if {$n ne "0" && ![dict exists $cur node_line $n]} { dict set cur node_line $n $num }
        }
        dict lappend cur elements [list $kind $n1 $n2 $value $num]
    }
    if {$in_subckt} {
        input_error $path [dict get $cur line] "missing .ends for subckt '[dict get $cur name]'"
    }
    if {$net eq ""} {
        if {$want ne ""} {
            return -code error -errorcode {WOVEL INPUT} "$path: no subckt named '[dict get $opts -net]' (found: [join $names {, }])"
        }
        return -code error -errorcode {WOVEL INPUT} "$path: no .subckt found"
    }
    return [::wovel::finish_net [dict create name [dict get $net name] file $path format spice \
        pins [dict get $net pins] elements [dict get $net elements] \
        node_line [dict get $net node_line] line [dict get $net line]]]
}
