# Per-sink wire delays and sink slews of one net, for OpenSTA 3.1.0.
#
# Run from the run folder:  sta -no_init -no_splash -exit <this file>
# Parameters come from params.tcl in the current folder (written by ::wovel::sta::write_params):
#   liberty verilog top sdc spef calculator driver sinks analysis (min|max: which _min/_max properties)
# Pins are in sta form (inst/pin). Output, one line per sink, times in ns:
#   wire <sink_pin> rise <ns> fall <ns> slew_rise <ns> slew_fall <ns>
# rise/fall name the transition at the sink. Any failure is printed as a line with "Error" so the
# caller cannot mistake a partial run for a good one.

namespace eval ::wovel_sta {}

proc ::wovel_sta::fail {msg} {
    puts "Error: wovel wire_delays: $msg"
    exit 1
}

proc ::wovel_sta::main {} {
    set pfile [file join [pwd] params.tcl]
    if {![file readable $pfile]} { fail "no params.tcl in [pwd]" }
    set p [source $pfile]
    foreach k {liberty verilog top sdc spef calculator driver sinks analysis} {
        if {![dict exists $p $k]} { fail "params.tcl lacks $k" }
    }

    # Chosen before any delay is computed: switching calculators inside one process gave 0 ps
    # wire delays with dmp_ceff_two_pole (see shared notes).
    set_delay_calculator [dict get $p calculator]
    read_liberty [dict get $p liberty]
    read_verilog [dict get $p verilog]
    link_design [dict get $p top]
    read_sdc [dict get $p sdc]
    read_spef [dict get $p spef]

    # A net missing from the SPEF is timed as a bare pin load and gives plausible but meaningless
    # numbers, so the driver must appear in neither unannotated list.
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set ann [sta::redirect_string_end]
    puts -nonewline $ann
    set drv [dict get $p driver]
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
    puts "wovel wire_delays done"
}

::wovel_sta::main
