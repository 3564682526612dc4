# The sign-off run: every gate of the spine on the project's test nets, each net read both as
# SPICE and as SPEF, both driver families, every input transition of the SDC.
#   1 moments (reduced vs original; original's Elmore vs tree walk and ngspice AC)
#   2 passivity of the written deck
#   3 delay and slew, full vs reduced, transistor-level ngspice behind inv_2 of each family
#   4 OpenSTA wire delay vs the full ngspice run
namespace eval ::wovel::signoff {
    # Test nets (tests/cases) and the order each is reduced to. settle: ns allowed per edge in
    # the transistor benches (the bench fails a run whose sinks have not settled by then).
    variable cases {
        tree {order 8 settle 10}
        line {order 8 settle 16}
    }
}

proc ::wovel::signoff::case_dir {} {
    return [file join $::wovel::root tests cases]
}

# One case through steps 1 and 2; returns what step 3 and 4 need.
# The SPICE copy (NAME.sp) is the independent reference's input for both formats.
proc ::wovel::signoff::reduce_case {name order rundir} {
    set sp [file join [case_dir] $name.sp]
    set spicenet [::wovel::read_net $sp]
    set acref [::wovel::ngspice_ac_elmore $sp [dict get $spicenet name] [dict get $spicenet pins] \
        [dict get $spicenet driver] 0.0 [file join $rundir ac_$name] [::wovel::rc_bound $spicenet]]
    set out [dict create gates {} reduced {} spicenet $spicenet]
    foreach fmt {spice spef} {
        set in [file join [case_dir] $name.[expr {$fmt eq "spice" ? "sp" : "spef"}]]
        set red [file join $rundir ${name}_${fmt}_reduced.sp]
        set net [::wovel::read_net $in]
        set done [::wovel::reduce_and_write $net -order $order -out $red -report [file rootname $red].json]
        set rep [dict get $done report]
        set back [dict get $done back]
        set tw [dict create]
        dict for {p m} [::wovel::tree_moments $net 1] { dict set tw $p [expr {-[lindex $m 1]}] }
        set ac [dict create]
        foreach p [::wovel::sinks $net] { dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]] }
        # The written deck's Elmore, as reported, against ngspice AC on that deck itself.
        set acred [::wovel::ngspice_ac_elmore $red [dict get $back name] [dict get $back pins] \
            [lindex [dict get $back pins] 0] 0.0 [file join $rundir ac_${name}_$fmt] [::wovel::rc_bound $spicenet]]
        set acr [dict create]
        foreach p [::wovel::sinks $net] { dict set acr $p [dict get $acred [::wovel::spice_pin_name $p]] }
        set ctx "$name ($fmt)"
        dict lappend out gates \
            [list moments $ctx [::wovel::gate::moments $rep]] \
            [list elmore_vs_tree_walk $ctx [::wovel::gate::elmore_reference $rep $tw tree_walk]] \
            [list elmore_vs_ngspice_ac $ctx [::wovel::gate::elmore_reference $rep $ac ngspice_ac]] \
            [list reduced_elmore_vs_ngspice_ac $ctx [::wovel::gate::elmore_reference $rep $acr ngspice_ac reduced]] \
            [list passivity $ctx [::wovel::gate::passivity $name [dict get $rep passivity]]]
        dict set out reduced $fmt $red
        dict set out report $fmt $rep
    }
    return $out
}

proc ::wovel::signoff::run {args} {
    set opts [dict merge [dict create -workers [::wovel::pool::default_workers] \
        -rundir [file join $::wovel::root runs signoff] -report ""] $args]
    set rundir [file normalize [dict get $opts -rundir]]
    file mkdir $rundir
    variable cases
    set gates {}
    set jobs {}
    set info [dict create]
    dict for {name c} $cases {
        set r [reduce_case $name [dict get $c order] $rundir]
        lappend gates {*}[dict get $r gates]
        dict set info $name $r
        set spicenet [dict get $r spicenet]
        set pins [dict get $spicenet pins]
        foreach fam $::wovel::config::families {
            foreach t [dict get $::wovel::config::sdc input_transitions] {
                foreach {model file} [list full [file join [case_dir] $name.sp] \
                        reduced_spice [dict get $r reduced spice] reduced_spef [dict get $r reduced spef]] {
                    lappend jobs [dict create family $fam net_file $file subckt [dict get $spicenet name] \
                        pins $pins transition $t settle [dict get $c settle] tag ${name}_${model}_${fam}_$t]
                }
            }
        }
    }
    set results [::wovel::bench::run_stages $jobs -workers [dict get $opts -workers] -rundir [file join $rundir bench]]
    set by [dict create]
    foreach res $results { dict set by [dict get $res tag] $res }

    # Step 3 and 4 per case, family and transition.
    set sta_runs {}
    set sta_keys {}
    dict for {name c} $cases {
        set spicenet [dict get $info $name spicenet]
        set spefnet [::wovel::read_net [file join [case_dir] $name.spef]]
        foreach fam $::wovel::config::families {
            foreach t [dict get $::wovel::config::sdc input_transitions] {
                set full [dict get $by ${name}_full_${fam}_$t]
                foreach model {reduced_spice reduced_spef} {
                    set red [dict get $by ${name}_${model}_${fam}_$t]
                    lappend gates [list reduced_vs_full "$name $fam" \
                        [::wovel::gate::delay [dict create net $name family $fam transition $t model $model] \
                            [dict get $full sinks] [dict get $red sinks]]]
                }
                lappend sta_runs [list -family $fam -spef [file join [case_dir] $name.spef] \
                    -net [dict get $spefnet name] -driver [dict get $spefnet driver] \
                    -sinks [::wovel::sinks $spefnet] -transition $t \
                    -rundir [file join $rundir sta ${name}_${fam}_$t]]
                lappend sta_keys [list $name $fam $t]
            }
        }
    }
    set sta_res [::wovel::sta::wire_delays_many $sta_runs [dict get $opts -workers]]
    foreach key $sta_keys res $sta_res {
        lassign $key name fam t
        set full [dict get $by ${name}_full_${fam}_$t]
        set sta [dict create]
        dict for {pin v} $res { dict set sta [::wovel::spice_pin_name $pin] $v }
        lappend gates [list sta_wire_vs_spice "$name $fam" \
            [::wovel::gate::sta_wire [dict create net $name family $fam transition $t] [dict get $full wire] $sta]]
    }
    set failed 0
    foreach g $gates { incr failed [llength [dict get [lindex $g 2] violations]] }
    set text [report_text $gates $info]
    if {[dict get $opts -report] ne ""} { ::wovel::write_atomic [dict get $opts -report] $text }
    puts -nonewline $text
    return [dict create gates $gates failed $failed info $info bench $by]
}

# Short markdown: each gate with the values it checked, its worst value and its limit, then the
# error histograms per driver family.
proc ::wovel::signoff::report_text {gates info} {
    set L {}
    lappend L "| gate | scope | values | worst | where | limit | result |"
    lappend L "|---|---|---|---|---|---|---|"
    # One row per gate and scope: transitions and reduced-model variants are merged.
    set merged [dict create]
    foreach g $gates {
        lassign $g gate scope res
        dict lappend merged [list $gate $scope] {*}[dict get $res all]
    }
    dict for {key items} $merged {
        lassign $key gate scope
        set res [::wovel::gate::collect $items]
        set w [dict get $res worst]
        set nv [llength [dict get $res violations]]
        if {$gate eq "passivity"} {
            set worst [format "ratio %.2e" [dict get $w value]]
            set limit "ratio >= [dict get $::wovel::config::limit passivity_ratio], 0 crossings"
            set where [dict get $w kind]
        } else {
            set worst [format "%+.3g %% (%.3g ps)" [expr {100 * [dict get $w rel_err]}] [expr {1e12 * [dict get $w abs_err]}]]
            if {$gate in {moments elmore_vs_tree_walk elmore_vs_ngspice_ac reduced_elmore_vs_ngspice_ac}} {
                set worst [format "%+.3g %%" [expr {100 * [dict get $w rel_err]}]]
            }
            set lim [expr {$gate eq "sta_wire_vs_spice" ? [dict get $::wovel::config::limit sta_wire_vs_spice] :
                $gate eq "reduced_vs_full" ? [dict get $::wovel::config::limit reduced_vs_full] :
                [dict get $::wovel::config::limit moments]}]
            set limit "[expr {100 * [dict get $lim rel]}] %"
            if {[dict exists $lim abs]} { append limit " or [expr {1000 * [dict get $lim abs]}] ps" }
            set where {}
            foreach k {sink edge kind family transition model} {
                if {[dict exists $w $k] && [dict get $w $k] ne "-"} { lappend where [dict get $w $k] }
            }
            set where [join $where " "]
        }
        lappend L "| $gate | $scope | [dict get $res checked] | $worst | $where | $limit | [expr {$nv ? "FAIL ($nv)" : "pass"}] |"
    }
    set out "[join $L \n]\n"
    append out "\nNets (tests/cases): nodes of the full net -> nodes of the reduced deck\n"
    dict for {name r} $info {
        foreach fmt {spice spef} {
            set rep [dict get $r report $fmt]
            append out [format "- %s (%s): %d -> %d nodes, %d ports, order %d, q %d, claims m0..m%d\n" \
                $name $fmt [dict get $r spicenet nnodes] [dict get $rep reduced_size] \
                [llength [dict get $rep ports]] [dict get $rep order] [dict get $rep q] \
                [expr {[dict get $rep claimed_moments] - 1}]]
        }
    }
    foreach gate {reduced_vs_full sta_wire_vs_spice} {
        foreach fam $::wovel::config::families {
            set items {}
            foreach g $gates {
                lassign $g gn scope res
                if {$gn ne $gate || ![string match "* $fam" $scope]} continue
                foreach it [dict get $res all] { lappend items $it }
            }
            if {![llength $items]} continue
            append out "\n$gate, $fam: |relative error| histogram over [llength $items] values\n```\n"
            append out [::wovel::gate::histogram $items {0.001 0.01 0.1 0.5 1 2 5 10}] "\n```\n"
        }
    }
    return $out
}
