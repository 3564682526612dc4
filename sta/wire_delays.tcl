# Per-sink wire delays and sink slews of one net, for OpenSTA 3.1.0.
#
# Run from the run folder:  sta -no_init -no_splash -exit <this file>
# Parameters come from params.tcl in the current folder (written by ::wovel::sta::write_params):
#   liberty verilog top sdc spef calculator driver sinks analysis (min|max: which _min/_max properties)
#   driver_in (optional): the driver's input pin on port `in` (the arc's pin)
# Pins are in sta form (inst/pin); driver is the driver cell's output pin. Output, one line per
# sink, times in ns:
#   wire <sink_pin> rise <ns> fall <ns> slew_rise <ns> slew_fall <ns>
# rise/fall name the transition at the sink. Then one line for the driver arc sta timed:
#   drv <driver_pin> in_rise <E> in_fall <E> rise <ns> fall <ns> slew_rise <ns> slew_fall <ns>
# E = the driver output edge(s) a rising / falling `in` reaches (rise, fall, rise+fall or none):
# the sense sta times. rise/fall = arrival at the driver output for its rising / falling
# transition (the input port's edge is at 0, so this is the driver arc delay), slews there too;
# "-" where no path reaches that edge.
#
# Side inputs tied to 1'b0/1'b1 in the netlist are logic constants to sta: it marks "Disabled by
# constant" the timing groups whose `when` is false for them (hdll) and, where a pin has a
# positive_unate and a negative_unate group with no `when` (hd xor2_1, mux2_1 S), the group whose
# sense disagrees with the function under the constants. Paths (arrivals) then follow the right
# sense, but delay calculation does not: the driver pin's slew and the wire delays are the worst
# over every arc into the pin, constant-disabled ones included (measured on 3.1.0, hd xor2_1 A
# with B=0: driver fall slew 3.09 ns with the negative_unate group left in, 1.73 ns without).
# So every edge into the driver pin other than the one the constants leave on from driver_in is
# disabled with set_disable_timing (the side pins' edges and the other groups of driver_in), and
# exactly one must remain. The kept and disabled edges are printed for the log.
#
# Any failure is printed as a line with "Error" so the caller cannot mistake a partial run for a
# good one.

namespace eval ::wovel_sta {}
source [file join [file dirname [file normalize [info script]]] run_params.tcl]

proc ::wovel_sta::fail {msg} { ::wovel_run::fail wire_delays $msg }

proc ::wovel_sta::main {} {
    set p [::wovel_run::params wire_delays {liberty verilog top sdc spef calculator driver sinks analysis}]

    # Chosen before any delay is computed: switching calculators inside one process gave 0 ps
    # wire delays with dmp_ceff_two_pole (see shared notes).
    set_delay_calculator [dict get $p calculator]
    read_liberty [dict get $p liberty]
    read_verilog [dict get $p verilog]
    link_design [dict get $p top]
    read_sdc [dict get $p sdc]
    read_spef [dict get $p spef]

    set drv [dict get $p driver]
    if {[dict exists $p driver_in]} {
        set din [dict get $p driver_in]
        set kept {}
        foreach e [get_timing_edges -to [get_pins $drv]] {
            set from [get_full_name [get_property $e from_pin]]
            set what "$from -> $drv [$e sense] when {[$e cond]} constant-disabled [$e is_disabled_constant]"
            if {$from eq $din && ![$e is_disabled_constant]} {
                lappend kept $what
                puts "wovel kept edge $what"
            } else {
                set_disable_timing $e
                puts "wovel disabled edge $what"
            }
        }
        if {[llength $kept] != 1} {
            fail "[llength $kept] timing arcs $din -> $drv left enabled by the side-input constants (need 1)"
        }
    }

    # A net missing from the SPEF is timed as a bare pin load and gives plausible but meaningless
    # numbers, so the driver must appear in neither unannotated list.
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set ann [sta::redirect_string_end]
    puts -nonewline $ann
    if {[regexp -line "^\\s+[regsub -all {\W} $drv {\\&}]\\s*$" $ann]} {
        # A SPEF with *INDUC: sta drops the inductors and so sees each line cut after its first
        # resistor. The caller allows it only there and reports the numbers as sta's, not as a
        # reference.
        if {[dict exists $p allow_partial] && [dict get $p allow_partial]} {
            puts "wovel partial annotation accepted for $drv"
        } else {
            fail "net driven by $drv is not (fully) annotated from [dict get $p spef]"
        }
    }

    # Properties print six decimals in command units; ps keeps sub-ps wire delays precise.
    set_cmd_units -time ps
    set an [dict get $p analysis]
    if {$an ni {min max}} { fail "analysis must be min or max, got '$an'" }
    foreach sink [dict get $p sinks] {
        set edges [get_timing_edges -from $drv -to $sink]
        if {[llength $edges] != 1} { fail "no single wire edge $drv -> $sink" }
        set pin [get_pins $sink]
        set line [list wire $sink]
        foreach {key obj prop} [list \
                rise      $edges delay_${an}_rise \
                fall      $edges delay_${an}_fall \
                slew_rise $pin   slew_${an}_rise \
                slew_fall $pin   slew_${an}_fall] {
            set v [get_property $obj $prop]
            if {![string is double -strict $v]} { fail "$prop of $sink is '$v'" }
            lappend line $key [format %.9g [expr {$v * 1e-3}]]
        }
        puts $line
    }

    # The driver arc sta times: an unconstrained path from each edge of `in` through each edge of
    # the driver output. find_timing_paths needs -unconstrained (no clock, no output delay).
    set dpin [get_pins $drv]
    if {[dict exists $p driver_in]} { report_edges -from [get_pins [dict get $p driver_in]] -to $dpin }
    set line [list drv $drv]
    set arr [dict create rise - fall -]
    foreach fr {rise fall} {
        set reach {}
        foreach to {rise fall} {
            set pe [find_timing_paths -unconstrained -path_delay $an -${fr}_from [get_ports in] \
                        -${to}_through $dpin]
            if {[llength $pe] == 0} continue
            lappend reach $to
            foreach pt [get_property [lindex $pe 0] points] {
                if {[get_full_name [get_property $pt pin]] eq $drv} {
                    set a [expr {[get_property $pt arrival] * 1e-3}]
                    if {[dict get $arr $to] eq "-" || $a > [dict get $arr $to]} { dict set arr $to $a }
                }
            }
        }
        lappend line in_$fr [expr {[llength $reach] ? [join $reach +] : "none"}]
    }
    foreach to {rise fall} {
        set a [dict get $arr $to]
        lappend line $to [expr {$a eq "-" ? "-" : [format %.9g $a]}]
    }
    foreach to {rise fall} {
        set v [get_property $dpin slew_${an}_$to]
        if {![string is double -strict $v]} { fail "slew_${an}_$to of $drv is '$v'" }
        lappend line slew_$to [format %.9g [expr {$v * 1e-3}]]
    }
    puts $line
    puts "wovel wire_delays done"
}

::wovel_sta::main
