# The worst timed paths of a mapped design, for OpenSTA 3.1.0 (issue 8, check 5).
#
# Run from the run folder:  sta -no_init -no_splash -exit <this file>
# Parameters come from params.tcl in the current folder (written by ::wovel::paths):
#   liberty verilog top sdc count (how many paths: the worst endpoints, one path each)
# Output: the full report_checks text (for the log), then one Tcl list per line, each starting
# with the word `wovel`, times in ns, capacitance in pF:
#   wovel path K arrival NS start PIN end PIN
#   wovel point K I PIN EDGE ARRIVAL SLEW KIND CELL
#       EDGE rise|fall; KIND in_port, in (a cell input pin), out (a cell output pin) or out_port;
#       CELL the instance's cell ({} on a port)
#   wovel edge K I SENSE {WHEN} RISE_NS FALL_NS
#       for every timing edge from point I-1 to point I (an out point): its sense, its `when`
#       ({} without one) and the delay sta computed on it for each output transition; the caller
#       picks the one the path's increment is
#   wovel net K I NET {LOADS} {PORTS}
#       for every out point: the net it drives, every other input pin on it (inst/pin cell) and
#       the output ports on it
#   wovel done
# report_checks' text is parsed here (the path objects of 3.1.0 give pins but not their
# transitions). Any failure is printed as a line with "Error" so the caller cannot take a partial
# run for a good one; check_setup's findings are printed as its own Warning lines.

namespace eval ::wovel_paths {}
source [file join [file dirname [file normalize [info script]]] run_params.tcl]

proc ::wovel_paths::fail {msg} { ::wovel_run::fail paths $msg }

proc ::wovel_paths::main {} {
    set p [::wovel_run::params paths {liberty verilog top sdc count}]
    read_liberty [dict get $p liberty]
    read_verilog [dict get $p verilog]
    link_design [dict get $p top]
    read_sdc [dict get $p sdc]
    # Unconstrained endpoints, loops, unclocked inputs: each is printed as a Warning line.
    check_setup -verbose

    sta::redirect_string_begin
    report_checks -path_delay max -group_path_count [dict get $p count] -format full \
        -fields {input_pin slew} -digits 6 -no_line_splits
    set text [sta::redirect_string_end]
    puts -nonewline $text

    # Split the report into paths: each starts at "Startpoint:"; its points are the lines that end
    # in "v|^ PIN (CELL|in|out)" before "data arrival time".
    set k 0
    set paths {}
    foreach line [split $text \n] {
        if {[regexp {^Startpoint:\s+(\S+)} $line -> sp]} {
            incr k
            dict set paths $k start $sp
            dict set paths $k points {}
            dict set paths $k open 1
            continue
        }
        if {$k == 0 || ![dict get $paths $k open]} continue
        if {[regexp {^Endpoint:\s+(\S+)} $line -> ep]} { dict set paths $k end $ep; continue }
        if {[regexp {^\s*([-0-9.]+)\s+data arrival time\s*$} $line -> arr]} {
            dict set paths $k arrival $arr
            dict set paths $k open 0
            continue
        }
        if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$} \
                 $line -> slew incr time dir pin what]} {
            dict with paths $k { lappend points [list $pin [expr {$dir eq "^" ? "rise" : "fall"}] $time $slew $what] }
        }
    }
    if {$k == 0} { fail "report_checks reported no path" }

    dict for {k pd} $paths {
        if {[dict get $pd open] || ![dict exists $pd end]} { fail "path $k: report not complete" }
        puts [list wovel path $k arrival [dict get $pd arrival] start [dict get $pd start] end [dict get $pd end]]
        set pts [dict get $pd points]
        set n [llength $pts]
        if {$n < 3} { fail "path $k: only $n points" }
        set i -1
        foreach pt $pts {
            incr i
            lassign $pt pin dir time slew what
            if {$what eq "in"} {
                set kind in_port; set cell {}
            } elseif {$what eq "out"} {
                set kind out_port; set cell {}
            } else {
                set cell $what
                set pobj [get_pins $pin]
                set kind [expr {[get_property $pobj direction] eq "output" ? "out" : "in"}]
            }
            puts [list wovel point $k $i $pin $dir $time $slew $kind $cell]
            if {$kind ne "out"} continue
            if {$i == 0 || [lindex $pts $i-1 4] ne $cell} { fail "path $k: output pin $pin without its cell's input before it" }
            set from [lindex $pts $i-1 0]
            foreach e [get_timing_edges -from [get_pins $from] -to [get_pins $pin]] {
                puts [list wovel edge $k $i [$e sense] [$e cond] \
                          [get_property $e delay_max_rise] [get_property $e delay_max_fall]]
            }
            set net [get_nets -of_objects [get_pins $pin]]
            set loads {}
            set ports {}
            foreach q [get_pins -of_objects $net] {
                if {[get_property $q direction] ne "input"} continue
                lappend loads [list [get_full_name $q] [get_property [get_cells -of_objects $q] ref_name]]
            }
            foreach q [get_ports -quiet -of_objects $net] {
                if {[get_property $q direction] eq "output"} { lappend ports [get_full_name $q] }
            }
            puts [list wovel net $k $i [get_full_name $net] $loads $ports]
        }
    }
    puts "wovel done"
}

if {[catch ::wovel_paths::main msg]} { fail $msg }
