# The sign-off run: every gate of the spine on the project's test nets, each net read both as
# SPICE and as SPEF, both driver families, every input transition of the SDC.
#   1 moments (reduced vs original, every sink incl. a bus's quiet far ends; original's Elmore
#     vs tree walk where the net is an RC tree, and vs ngspice AC)
#   2 passivity of the written deck
#   3 delay and slew, full vs reduced, transistor-level ngspice behind inv_2 of each family; on
#     nets with inductors also the overshoot at the switching sinks, on buses the peak noise at
#     the quiet lines' far ends
#   4 OpenSTA wire delay vs the full ngspice run
namespace eval ::wovel::signoff {
    # Test nets (tests/cases) and the order each is reduced to: per new net the smallest order
    # (a multiple of its port count) whose decks pass gates 1-3 and are smaller than the input in
    # nodes and in elements (reports/rlc.md). settle: ns allowed per edge in the transistor
    # benches (a run whose sinks have not settled within 1 % by then fails): each is the
    # slowest edge's need (hdll rise, 0.8 ns) with margin. method: the reduction's -method
    # (RLC nets: sct). driver: the SPEF driver pin, needed on a bus, where every line's driver
    # is an O pin.
    # -rdrive is 0 (ideal step) on every net: no driver resistance is needed to pass, and gate 1
    # then checks the net's own moments, not ones swamped by Rdrive x Ctotal (inv_2 measured in
    # ngspice, 20 -> 100 fF at 0.2 ns: 3.5 kohm falling, 16-19 kohm rising, so that term would
    # be 10 to 1000 times the nets' own Elmore). On the RC nets the deck does not depend on it
    # (mesh at 0 and 10 kohm: elements equal to 5e-14); the sct decks of the RLC nets do, but
    # at 3.5 kohm (the inv_2's stronger edge) they did no better in gate 3: worst used/allowed
    # 0.02, 0.02, 0.09 on rlc_tree, coupled2, coupled3 against 0.02, 0.01, 0.08 at 0.
    variable cases {
        tree      {order 8 settle 10}
        line      {order 8 settle 16}
        ladder    {order 4 settle 15}
        mesh      {order 4 settle 25}
        mesh_long {order 2 settle 65}
        rlc_tree  {order 4 settle 14 method sct}
        coupled2  {order 4 settle 15 method sct driver drv:Y}
        coupled3  {order 6 settle 15 method sct driver drv:Y}
    }
}

# The driver grid (issue 7): every test net behind every arc of every driver and mapping cell of
# both libraries, found by simulation (::wovel::arcs), at every input transition, full and
# reduced. `-grid all` runs it whole (make signoff). `-grid sample` (CI, tests/signoff.test) runs
# inv_2 on every net, transition and family (the spine above) and this fixed sample: every other
# cell in both libraries, every arc sense (positive, negative, and both senses of the non-unate
# pins of xor2_1 and mux2_1), every net family, each transition; every deck makes both edges.
# Entry: family cell pin side net transition.
namespace eval ::wovel::signoff {
    variable sample {
        {hd   buf_8    A  {}           ladder    0.05}
        {hd   clkbuf_4 A  {}           coupled2  0.2}
        {hd   nand3_1  A  {B 1 C 1}    line      0.8}
        {hd   o21ai_1  B1 {A1 1 A2 0}  rlc_tree  0.05}
        {hd   xor2_1   A  {B 0}        mesh      0.2}
        {hd   xor2_1   B  {A 1}        tree      0.8}
        {hd   mux2_1   S  {A0 0 A1 1}  coupled3  0.05}
        {hd   mux2_1   A1 {A0 0 S 1}   tree      0.2}
        {hd   nand2_1  B  {A 1}        mesh_long 0.8}
        {hd   nor2_1   A  {B 0}        line      0.2}
        {hdll buf_8    A  {}           mesh_long 0.2}
        {hdll clkbuf_4 A  {}           tree      0.8}
        {hdll nand3_1  C  {A 1 B 1}    rlc_tree  0.2}
        {hdll o21ai_1  A2 {A1 0 B1 1}  coupled2  0.8}
        {hdll xor2_1   A  {B 1}        ladder    0.05}
        {hdll xor2_1   B  {A 0}        coupled3  0.2}
        {hdll mux2_1   S  {A0 1 A1 0}  mesh      0.8}
        {hdll mux2_1   A0 {A1 1 S 0}   line      0.05}
        {hdll nand2_1  A  {B 1}        tree      0.05}
        {hdll nor2_1   B  {A 0}        ladder    0.8}
    }
    # Settle per deck: the case's settle (sized on inv_2) times the arc's settle factor. The
    # factor is measured: each arc drives the `tree` net at calib_transition with a settle of
    # calib_settle ns; factor = max(1, calib_margin x its slowest 20-80 slew / the slowest of
    # inv_2 of either family). Measured on tree at 0.2 ns: hd o21ai_1, xor2_1, nor2_1 rise
    # 14.8 ns against hdll inv_2's 5.2 ns; hdll o21ai_1 22.8 ns.
    variable calib_transition 0.2
    variable calib_settle 150
    variable calib_margin 1.25
}

proc ::wovel::signoff::case_dir {} {
    return [file join $::wovel::root tests cases]
}

# Why a gate may miss on a net without the sign-off failing: a structural reason of the
# reference, not of Wovel. Gate 4 (sta vs ngspice): sta drops *INDUC (the lines are cut after
# their first resistor) and walks a tree (every loop-closing resistor dropped; measured with
# report_parasitic_annotation, README "Test nets"). Returns "" when the net has neither property: a miss is then a failure.
proc ::wovel::signoff::sta_unmet_reason {net} {
    if {[dict get $net nind] > 0} { return "sta drops inductance" }
    if {[dict get $net nres] >= [dict get $net nnodes]} { return "sta drops loop resistors" }
    return ""
}

# Gate 1b against the O(n) tree walk, which covers RC trees (grounded C on a resistor tree)
# only. On a net it refuses (a resistor loop, an inductor) the gate is recorded as not
# applicable with the walk's own reason, and only when the net is not a tree by its counts
# (inductors, or at least as many resistors as nodes): a tree the walk refused is an error.
proc ::wovel::signoff::tree_walk_gate {net rep ctx} {
    if {[catch {::wovel::tree_moments $net 1} tm opts]} {
        set ec [dict get $opts -errorcode]
        set loopy [expr {[dict get $net nind] > 0 || [dict get $net nvccs] > 0 || [dict get $net nres] >= [dict get $net nnodes]}]
        if {[lrange $ec 0 1] ne {WOVELKERN TREE} || !$loopy} { return -options $opts $tm }
        regsub {^.*?tree walk: } $tm {} why
        return [list elmore_vs_tree_walk $ctx [dict create checked 0 worst {} violations {} all {} \
            skipped "the walk covers RC trees only; it refused: $why"]]
    }
    set tw [dict create]
    dict for {p m} $tm { dict set tw $p [expr {-[lindex $m 1]}] }
    return [list elmore_vs_tree_walk $ctx [::wovel::gate::elmore_reference $rep $tw tree_walk]]
}

# The sinks of a reduced net on quiet lines: m0 = 0 with the report's held pins at 0 V (no DC
# path to the driver). Names as the net spells them.
proc ::wovel::signoff::quiet_sinks {net held} {
    set idx [lmap h $held {lsearch -exact [dict get $net pins] $h}]
    set out {}
    dict for {p m} [::wovel::net_moments $net 0 0.0 $idx] {
        if {$p eq [dict get $net driver] || $p in $held} continue
        if {[lindex $m 0] == 0.0} { lappend out $p }
    }
    return $out
}

# One case through steps 1 and 2; returns what step 3 and 4 need.
# The SPICE copy (NAME.sp) is the independent reference's input for both formats.
proc ::wovel::signoff::reduce_case {name case rundir} {
    set sp [file join [case_dir] $name.sp]
    set spicenet [::wovel::read_net $sp]
    set pins [dict get $spicenet pins]
    set held_sp [lmap i [::wovelkern::quiet_ports [dict get $spicenet handle]] {lindex $pins $i}]
    set acref [::wovel::ngspice_ac_elmore $sp [dict get $spicenet name] $pins \
        [dict get $spicenet driver] 0.0 [file join $rundir ac_$name] [::wovel::rc_bound $spicenet] $held_sp]
    set out [dict create gates {} reduced {} spicenet $spicenet]
    set ropts [list -order [dict get $case order]]
    if {[dict exists $case method]} { lappend ropts -method [dict get $case method] }
    foreach fmt {spice spef} {
        set in [file join [case_dir] $name.[expr {$fmt eq "spice" ? "sp" : "spef"}]]
        set red [file join $rundir ${name}_${fmt}_reduced.sp]
        set net [::wovel::read_net $in {*}[expr {$fmt eq "spef" && [dict exists $case driver] ? [list -driver [dict get $case driver]] : {}}]]
        set done [::wovel::reduce_and_write $net {*}$ropts -out $red -report [file rootname $red].json]
        set rep [dict get $done report]
        set back [dict get $done back]
        set held [dict get $rep held]
        set qs [quiet_sinks $net $held]
        set ctx "$name ($fmt)"
        set ac [dict create]
        foreach p [::wovel::sinks $net] {
            if {$p in $held} continue
            dict set ac $p [dict get $acref [::wovel::spice_pin_name $p]]
        }
        # The written deck's Elmore, as reported, against ngspice AC on that deck itself.
        set held_back [lmap h $held {::wovel::spice_pin_name $h}]
        set acred [::wovel::ngspice_ac_elmore $red [dict get $back name] [dict get $back pins] \
            [lindex [dict get $back pins] 0] 0.0 [file join $rundir ac_${name}_$fmt] [::wovel::rc_bound $spicenet] $held_back]
        set acr [dict create]
        foreach p [::wovel::sinks $net] {
            if {$p in $held} continue
            dict set acr $p [dict get $acred [::wovel::spice_pin_name $p]]
        }
        dict lappend out gates \
            [list moments $ctx [::wovel::gate::moments $rep]] \
            [tree_walk_gate $net $rep $ctx] \
            [list elmore_vs_ngspice_ac $ctx [::wovel::gate::elmore_reference $rep $ac ngspice_ac]] \
            [list reduced_elmore_vs_ngspice_ac $ctx [::wovel::gate::elmore_reference $rep $acr ngspice_ac reduced]] \
            [list passivity $ctx [::wovel::gate::passivity $name [dict get $rep passivity]]]
        dict set out reduced $fmt $red
        dict set out report $fmt $rep
        dict set out held $fmt $held
        dict set out quiet_sinks $fmt $qs
        dict set out net $fmt [dict remove $net handle]
        # SPEF has no mutual inductance: on a bus with K the SPEF copy is another net, and its
        # reduced deck is compared in ngspice with that net itself, written out unchanged.
        if {$fmt eq "spef" && [dict get $spicenet nmut] > 0} {
            set full [file join $rundir ${name}_spef_full.sp]
            ::wovel::write_atomic $full [::wovel::kept_spice_text $net]
            dict set out full_spef $full
        }
        ::wovel::free_net $back
        ::wovel::free_net $net
    }
    return $out
}

# Cells of the driver grid: the spec's drivers and the mapping cells, in that order.
proc ::wovel::signoff::grid_cells {} {
    concat $::wovel::config::drivers $::wovel::config::mapping_cells
}

# The driver entries of GRID (inv_2, sample or all) over the nets of CASES: a list of dicts
# {family cell arc id nets transitions}. Arcs come from the project's DC runs (cached in
# RUNDIR/arcs); a sample entry whose arc the simulation does not find is an error.
proc ::wovel::signoff::grid_entries {grid cases rundir workers} {
    variable sample
    if {$grid ni {inv_2 sample all}} {
        return -code error -errorcode {WOVEL SIGNOFF GRID} "unknown grid \"$grid\": expected inv_2, sample or all"
    }
    set cells [expr {$grid eq "inv_2" ? [list $::wovel::config::driver_cell] : [grid_cells]}]
    set arcs [dict create]
    foreach fam $::wovel::config::families {
        ::wovel::arcs::run $fam $cells -rundir [file join $rundir arcs] -workers $workers
        foreach c $cells { dict set arcs $fam $c [::wovel::arcs::arcs $fam $c] }
    }
    set nets [dict keys $cases]
    set trans [dict get $::wovel::config::sdc input_transitions]
    set out {}
    foreach fam $::wovel::config::families {
        foreach a [dict get $arcs $fam $::wovel::config::driver_cell] {
            lappend out [dict create family $fam cell $::wovel::config::driver_cell arc $a id [::wovel::arcs::arc_id $a] nets $nets transitions $trans]
        }
    }
    switch -- $grid {
        all {
            foreach fam $::wovel::config::families {
                foreach c $cells {
                    if {$c eq $::wovel::config::driver_cell} continue
                    foreach a [dict get $arcs $fam $c] {
                        lappend out [dict create family $fam cell $c arc $a id [::wovel::arcs::arc_id $a] nets $nets transitions $trans]
                    }
                }
            }
        }
        sample {
            foreach e $sample {
                lassign $e fam c pin side net t
                if {$net ni $nets} continue
                set found {}
                foreach a [dict get $arcs $fam $c] {
                    if {[dict get $a pin] eq $pin && [dict get $a side] eq $side} { set found $a }
                }
                if {$found eq ""} {
                    return -code error -errorcode {WOVEL SIGNOFF GRID} \
                        "sample arc $fam $c $pin with $side is not an arc the simulation found"
                }
                lappend out [dict create family $fam cell $c arc $found id [::wovel::arcs::arc_id $found] nets [list $net] transitions [list $t]]
            }
        }
    }
    return $out
}

# Settle factor of each entry's arc (see calib_*), from runs on the tree net; cached in
# RUNDIR/calib. Returns {factors {KEY factor} slews {KEY slowest-slew-s}}, KEY = "fam cell id".
proc ::wovel::signoff::settle_factors {entries rundir workers} {
    variable calib_transition
    variable calib_settle
    set net [::wovel::read_net [file join [case_dir] tree.sp]]
    set name [dict get $net name]
    set pins [dict get $net pins]
    ::wovel::free_net $net
    set jobs {}
    set keys {}
    foreach e $entries {
        set key [list [dict get $e family] [dict get $e cell] [dict get $e id]]
        if {$key in $keys} continue
        lappend keys $key
        lappend jobs [dict create family [dict get $e family] net_file [file join [case_dir] tree.sp] \
            subckt $name pins $pins transition $calib_transition settle $calib_settle \
            tag calib_[join $key _] driver [dict get $e cell] arc [dict get $e arc]]
    }
    calib_factors $keys [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $rundir calib]]
}

# The settle factors from the calibration runs RES (stage bench results, one per KEYS): per key
# its slowest 20-80 slew over every sink and both edges, and max(1, calib_margin x that / the
# slowest of the driver cell's keys). Returns {factors {KEY factor} slews {KEY slowest-slew-s}}.
proc ::wovel::signoff::calib_factors {keys res} {
    variable calib_margin
    set slews [dict create]
    foreach key $keys r $res {
        set slow 0.0
        dict for {p edges} [dict get $r sinks] {
            foreach edge {rise fall} { set slow [expr {max($slow, [dict get $edges $edge slew])}] }
        }
        dict set slews $key $slow
    }
    set ref 0.0
    dict for {key v} $slews {
        if {[lindex $key 1] eq $::wovel::config::driver_cell} { set ref [expr {max($ref, $v)}] }
    }
    set factors [dict create]
    dict for {key v} $slews { dict set factors $key [expr {max(1.0, $calib_margin * $v / $ref)}] }
    return [dict create factors $factors slews $slews]
}

# The UNMET source a sign-off of GRID writes its rows as: the whole grid's, or the sample's.
proc ::wovel::signoff::UnmetSource {grid} {
    expr {$grid eq "all" ? "signoff" : "signoff-sample"}
}

# run ?-workers N? ?-rundir DIR? ?-report FILE? ?-rlc_report FILE? ?-drivers_report FILE?
#     ?-grid inv_2|sample|all? ?-cases DICT?
# -cases replaces the case table (tests and order studies); the default is `cases`. -grid: which
# drivers (default all: the whole grid).
proc ::wovel::signoff::run {args} {
    variable cases
    set opts [::wovel::options [dict create -workers [::wovel::pool::default_workers] \
        -rundir [file join $::wovel::root runs signoff] -report "" -rlc_report "" -drivers_report "" \
        -grid all -cases $cases -unmet ""] $args {WOVEL SIGNOFF}]
    set unmet [dict get $opts -unmet]
    ::wovel::check_out_files [list -report [dict get $opts -report] -rlc_report [dict get $opts -rlc_report] \
        -drivers_report [dict get $opts -drivers_report] \
        -unmet [expr {$unmet eq "" ? "" : [file join $unmet [UnmetSource [dict get $opts -grid]].rows]}]] {} {WOVEL SIGNOFF}
    set rundir [file normalize [dict get $opts -rundir]]
    set workers [dict get $opts -workers]
    file mkdir $rundir
    set runcases [dict get $opts -cases]
    set gates {}
    set info [dict create]
    set t0 [clock milliseconds]
    set cpu0 [CpuNow]
    dict for {name c} $runcases {
        set r [reduce_case $name $c $rundir]
        lappend gates {*}[dict get $r gates]
        dict set info $name $r
    }
    set ms_reduce [expr {[clock milliseconds] - $t0}]
    set entries [grid_entries [dict get $opts -grid] $runcases $rundir $workers]
    set calib [settle_factors $entries $rundir $workers]
    puts "signoff: [llength $entries] driver arcs over [dict size $runcases] nets, grid [dict get $opts -grid]"
    set jobs {}
    foreach e $entries {
        set fam [dict get $e family]
        set key [list $fam [dict get $e cell] [dict get $e id]]
        set factor [dict get $calib factors $key]
        foreach name [dict get $e nets] {
            set c [dict get $runcases $name]
            set r [dict get $info $name]
            set spicenet [dict get $r spicenet]
            set models [list full [file join [case_dir] $name.sp] \
                reduced_spice [dict get $r reduced spice] reduced_spef [dict get $r reduced spef]]
            if {[dict exists $r full_spef]} { lappend models full_spef [dict get $r full_spef] }
            # Every model of a case has the SPICE copy's pins (SPEF names become the same SPICE names).
            set settle [expr {ceil([dict get $c settle] * $factor)}]
            foreach t [dict get $e transitions] {
                foreach {model file} $models {
                    lappend jobs [dict create family $fam net_file $file subckt [dict get $spicenet name] \
                        pins [dict get $spicenet pins] quiet [dict get $r held spice] \
                        quiet_sinks [dict get $r quiet_sinks spice] transition $t settle $settle \
                        driver [dict get $e cell] arc [dict get $e arc] \
                        tag [job_tag $name $model $e $t] cost [expr {[string match full* $model] ?
                            [dict get $spicenet nnodes] * $settle : 0}]]
                }
            }
        }
    }
    # Longest runs first, so that no long full net is started last on an idle pool.
    set jobs [lsort -decreasing -command [list apply {{a b} {
        expr {[dict get $a cost] < [dict get $b cost] ? -1 : [dict get $a cost] > [dict get $b cost]}}}] $jobs]
    set jobs [lmap j $jobs {dict remove $j cost}]
    set t1 [clock milliseconds]
    set results [::wovel::bench::run_stages $jobs -workers $workers -rundir [file join $rundir bench] -progress 1]
    set ms_bench [expr {[clock milliseconds] - $t1}]
    set by [dict create]
    set cpu_bench 0.0
    set cached 0
    foreach res $results {
        dict set by [dict get $res tag] $res
        set cpu_bench [expr {$cpu_bench + [dict get $res cpu_s]}]
        incr cached [dict get $res cached]
    }

    # Step 3 and 4 per driver arc, case, transition.
    set sta_runs {}
    set sta_keys {}
    set spef_k [dict create]
    foreach e $entries {
        set fam [dict get $e family]
        set cell [dict get $e cell]
        foreach name [dict get $e nets] {
            set r [dict get $info $name]
            set spicenet [dict get $r spicenet]
            set spefnet [dict get $r net spef]
            set L [expr {[dict get $spicenet nind] > 0}]
            foreach t [dict get $e transitions] {
                set full [dict get $by [job_tag $name full $e $t]]
                foreach model {reduced_spice reduced_spef} {
                    set ref $full
                    if {$model eq "reduced_spef" && [dict exists $r full_spef]} { set ref [dict get $by [job_tag $name full_spef $e $t]] }
                    set red [dict get $by [job_tag $name $model $e $t]]
                    set cx [dict create net $name family $fam transition $t model $model cell $cell arc [dict get $e id]]
                    lappend gates [list reduced_vs_full "$name $fam" \
                        [::wovel::gate::delay $cx [dict get $ref sinks] [dict get $red sinks]]]
                    if {$L} {
                        lappend gates [list overshoot "$name $fam" \
                            [::wovel::gate::signal overshoot $cx [dict get $ref sinks] [dict get $red sinks]]]
                    }
                    if {[dict size [dict get $ref noise]]} {
                        lappend gates [list noise "$name $fam" \
                            [::wovel::gate::signal noise $cx [dict get $ref noise] [dict get $red noise]]]
                    }
                }
                # What the SPEF copy's missing K does to the full net (information, not a gate).
                if {[dict exists $r full_spef]} {
                    set fs [dict get $by [job_tag $name full_spef $e $t]]
                    set cx [dict create net $name family $fam transition $t model full_spef cell $cell arc [dict get $e id]]
                    dict lappend spef_k $name {*}[dict get [::wovel::gate::delay $cx [dict get $full sinks] [dict get $fs sinks]] all] \
                        {*}[dict get [::wovel::gate::signal noise $cx [dict get $full noise] [dict get $fs noise]] all]
                }
                set switching [lmap p [::wovel::sinks $spefnet] {
                    if {$p in [dict get $r held spef] || $p in [dict get $r quiet_sinks spef]} continue
                    set p
                }]
                set run [list -family $fam -spef [file join [case_dir] $name.spef] \
                    -net [dict get $spefnet name] -driver [dict get $spefnet driver] \
                    -sinks $switching -quiet [dict get $r held spef] -unmeasured [dict get $r quiet_sinks spef] \
                    -allow_partial [expr {[dict get $spefnet nind] > 0}] -transition $t \
                    -rundir [file join $rundir sta [job_tag $name sta $e $t]]]
                if {$cell ne $::wovel::config::driver_cell} { lappend run -cell $cell -arc [dict get $e arc] }
                lappend sta_runs $run
                lappend sta_keys [list $name $e $t]
            }
        }
    }
    set t2 [clock milliseconds]
    puts "signoff: [llength $sta_runs] sta runs on $workers worker(s)"
    flush stdout
    set sta_res [::wovel::sta::wire_delays_many $sta_runs $workers]
    set ms_sta [expr {[clock milliseconds] - $t2}]
    foreach key $sta_keys res $sta_res {
        lassign $key name e t
        set fam [dict get $e family]
        set cell [dict get $e cell]
        set full [dict get $by [job_tag $name full $e $t]]
        set sta [dict create]
        dict for {pin v} $res { dict set sta [::wovel::spice_pin_name $pin] $v }
        set g [::wovel::gate::sta_wire [dict create net $name family $fam transition $t cell $cell arc [dict get $e id]] \
            [dict get $full wire] $sta]
        set why [sta_unmet_reason [dict get $info $name net spef]]
        # inv_2 is the reference driver of the spine: on an RC tree its misses fail. Behind the
        # other cells sta times the kit's Liberty, which was not made from these netlists (README,
        # "Sign-off", gate 4 behind a cell other than inv_2): a miss there is a figure not met, a
        # row of UNMET.md.
        set scope "$name $fam"
        if {$cell ne $::wovel::config::driver_cell} {
            set scope "$name $fam $cell"
            if {$why eq ""} { set why "sta with the kit's Liberty of $cell" }
        }
        if {[llength [dict get $g violations]] && $why ne ""} { dict set g unmet $why }
        lappend gates [list sta_wire_vs_spice $scope $g]
    }
    # Unmet is decided per net and family (and cell) over all transitions: one scope, one verdict.
    set unmet_scopes [dict create]
    foreach g $gates {
        if {[dict exists [lindex $g 2] unmet]} { dict set unmet_scopes [lrange $g 0 1] [dict get [lindex $g 2] unmet] }
    }
    set gates [lmap g $gates {
        if {[dict exists $unmet_scopes [lrange $g 0 1]]} {
            set res [lindex $g 2]
            dict set res unmet [dict get $unmet_scopes [lrange $g 0 1]]
            lset g 2 $res
        }
        set g
    }]
    set failed 0
    foreach g $gates {
        if {[dict exists [lindex $g 2] unmet]} continue
        incr failed [llength [dict get [lindex $g 2] violations]]
    }
    set times [dict create reduce_ms $ms_reduce bench_ms $ms_bench sta_ms $ms_sta bench_runs [llength $jobs] \
        bench_cached $cached bench_cpu_s $cpu_bench sta_runs [llength $sta_runs] workers $workers \
        wall_ms [expr {[clock milliseconds] - $t0}] cpu_s [expr {[CpuNow] - $cpu0}] grid [dict get $opts -grid] \
        arcs [llength $entries]]
    set text [report_text $gates $info]
    if {[dict get $opts -report] ne ""} { ::wovel::write_atomic [dict get $opts -report] $text }
    if {[dict get $opts -rlc_report] ne ""} {
        ::wovel::write_atomic [dict get $opts -rlc_report] [rlc_text $gates $info $spef_k $times]
    }
    set res [dict create gates $gates failed $failed info $info bench $by spef_k $spef_k times $times \
        entries $entries calib $calib]
    if {[dict get $opts -drivers_report] ne ""} {
        ::wovel::write_atomic [dict get $opts -drivers_report] [drivers_text $res $rundir]
    }
    if {[dict get $opts -unmet] ne ""} {
        ::wovel::unmet::write [UnmetSource [dict get $opts -grid]] [unmet_rows $gates] [dict get $opts -unmet]
    }
    puts -nonewline $text
    puts [format "signoff: %d decks (%d found done), %.0f s ngspice CPU; %d sta runs; %.0f s CPU in all, %.0f s wall, %d worker(s)" \
        [llength $jobs] $cached $cpu_bench [llength $sta_runs] [dict get $times cpu_s] \
        [expr {[dict get $times wall_ms] / 1e3}] $workers]
    return $res
}

# Tag of a deck or sta run: net, model, family, cell, arc, transition.
proc ::wovel::signoff::job_tag {name model e t} {
    return "${name}_${model}_[dict get $e family]_[dict get $e cell]_[dict get $e id]_$t"
}

# CPU seconds of this process and its finished children (ngspice, sta), from /proc.
proc ::wovel::signoff::CpuNow {} {
    if {[catch {open /proc/self/stat r} ch]} { return 0.0 }
    set f [read $ch]
    close $ch
    # Fields after the command name: utime stime cutime cstime are 14-17 (1-based).
    set rest [string range $f [string last ) $f]+2 end]
    lassign [lrange $rest 11 14] ut st cut cst
    return [expr {($ut + $st + $cut + $cst) / 100.0}]
}

# --------------------------------------------------------------------------------------------
# Reports

proc ::wovel::signoff::limit_text {gate} {
    if {$gate eq "passivity"} { return "ratio >= [dict get $::wovel::config::limit passivity_ratio], 0 crossings" }
    set key [expr {$gate in {sta_wire_vs_spice reduced_vs_full noise overshoot} ? $gate : "moments"}]
    set lim [dict get $::wovel::config::limit $key]
    set t "[expr {100 * [dict get $lim rel]}] %"
    if {[dict exists $lim abs]} { append t " or [expr {1000 * [dict get $lim abs]}] ps" }
    if {[dict exists $lim abs_mv]} { append t " or [dict get $lim abs_mv] mV" }
    return $t
}

# One row per gate and scope (transitions and reduced-model variants merged): values checked,
# the worst (largest used/allowed), where, the limit and the verdict.
proc ::wovel::signoff::merged_rows {gates {keep ""}} {
    set merged [dict create]
    set notes [dict create]
    foreach g $gates {
        lassign $g gate scope res
        if {$keep ne "" && [lindex $scope 0] ni $keep} continue
        dict lappend merged [list $gate $scope] {*}[dict get $res all]
        foreach k {skipped unmet} { if {[dict exists $res $k]} { dict set notes [list $gate $scope] $k [dict get $res $k] } }
    }
    set rows {}
    dict for {key items} $merged {
        lassign $key gate scope
        set res [::wovel::gate::collect $items]
        set w [dict get $res worst]
        set nv [llength [dict get $res violations]]
        set note [expr {[dict exists $notes $key] ? [dict get $notes $key] : {}}]
        if {[dict exists $note skipped]} {
            lappend rows [list $gate $scope 0 - - [limit_text $gate] "n/a: [dict get $note skipped]"]
            continue
        }
        if {$gate eq "passivity"} {
            set worst [format "ratio %.2e" [dict get $w value]]
            set where [dict get $w kind]
        } else {
            if {$gate in {noise overshoot}} {
                set worst [format "%+.3g mV of %.3g mV" [expr {1e3 * [dict get $w abs_err]}] [expr {1e3 * [dict get $w ref]}]]
            } elseif {$gate in {moments elmore_vs_tree_walk elmore_vs_ngspice_ac reduced_elmore_vs_ngspice_ac}} {
                set worst [moment_text $w]
            } else {
                set worst [format "%+.3g %% (%.3g ps)" [expr {100 * [dict get $w rel_err]}] [expr {1e12 * [dict get $w abs_err]}]]
            }
            set where {}
            foreach k {sink edge kind family transition model} {
                if {[dict exists $w $k] && [dict get $w $k] ne "-"} { lappend where [dict get $w $k] }
            }
            set where [join $where " "]
        }
        set verdict [expr {$nv ? "FAIL ($nv)" : "pass"}]
        if {$nv && [dict exists $note unmet]} { set verdict "unmet ($nv; [dict get $note unmet])" }
        lappend rows [list $gate $scope [dict get $res checked] $worst $where [limit_text $gate] $verdict]
    }
    return $rows
}

# A moment or Elmore item: its relative error, or where the 1e-6 floor of a zero moment
# governs (a quiet line's m1), its difference as a fraction of that floor.
proc ::wovel::signoff::moment_text {w {digits 3}} {
    if {[dict get $w allowed] > [dict get $::wovel::config::limit moments rel] * abs([dict get $w ref])} {
        return [format "used %.${digits}g of the floor" [dict get $w margin]]
    }
    return [format "%+.${digits}g %%" [expr {100 * [dict get $w rel_err]}]]
}

proc ::wovel::signoff::table {rows} {
    set L [list "| gate | scope | values | worst | where | limit | result |" "|---|---|---|---|---|---|---|"]
    foreach r $rows { lappend L "| [join $r { | }] |" }
    return "[join $L \n]\n"
}

# Short markdown: each gate with the values it checked, its worst value and its limit, then the
# error histograms per driver family.
proc ::wovel::signoff::report_text {gates info} {
    set out [table [merged_rows $gates]]
    append out "\nNets (tests/cases): nodes and elements of the full net -> of the written deck\n"
    dict for {name r} $info {
        foreach fmt {spice spef} {
            set rep [dict get $r report $fmt]
            set sz [dict get $rep sizes]
            append out [format "- %s (%s): %d nodes %d elements -> %d nodes %d elements (%s), %d ports, %s, order %d, q %d, claims m0..m%d\n" \
                $name $fmt [dict get $sz input_nodes] [dict get $sz input_elements] \
                [dict get $sz output_nodes] [dict get $sz output_elements] [dict get $rep status] \
                [llength [dict get $rep ports]] [dict get $rep method] [dict get $rep order] [dict get $rep q] \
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

# One cell of rlc.md's table: the worst value of gate COL on net NAME (gates 1-2: both formats;
# 3-4: family FAM; the passivity ratio: the smallest), its verdict when not a pass, "n/a" with
# the reason's gist, "-" when the gate does not apply to the net.
proc ::wovel::signoff::rlc_cell {gates name fam col} {
    set want [expr {$col eq "elmore_ac" ? {elmore_vs_ngspice_ac reduced_elmore_vs_ngspice_ac} : [list $col]}]
    set scopes [expr {$col in {reduced_vs_full overshoot noise sta_wire_vs_spice} ? [list "$name $fam"] :
        [list "$name (spice)" "$name (spef)"]}]
    set items {}
    set note {}
    set found 0
    foreach g $gates {
        lassign $g gate scope res
        if {$gate ni $want || $scope ni $scopes} continue
        set found 1
        lappend items {*}[dict get $res all]
        if {[dict exists $res skipped]} {
            set note [expr {[string match "*loop*" [dict get $res skipped]] ? "n/a (loops)" : "n/a (inductors)"}]
        }
        if {[dict exists $res unmet]} { set note "unmet: [dict get $res unmet]" }
    }
    if {!$found} { return - }
    if {![llength $items]} { return $note }
    set c [::wovel::gate::collect $items]
    set w [dict get $c worst]
    switch -- $col {
        passivity {
            # The smallest ratio of the decks is the nearest its limit, also where every ratio is
            # at or above 0 and so none has a margin over the other.
            set v [format %.2g [tcl::mathfunc::min {*}[lmap it $items {
                expr {[dict get $it kind] eq "re_y_ratio" ? [dict get $it value] : [continue]}}]]]
        }
        overshoot - noise { set v [format "%+.3g of %.3g mV" [expr {1e3 * [dict get $w abs_err]}] [expr {1e3 * [dict get $w ref]}]] }
        reduced_vs_full - sta_wire_vs_spice {
            set v [format "%+.3g %% (%+.3g ps)" [expr {100 * [dict get $w rel_err]}] [expr {1e12 * [dict get $w abs_err]}]]
        }
        default { set v [moment_text $w 2] }
    }
    if {[llength [dict get $c violations]]} {
        append v [expr {[string match unmet* $note] ? ", $note" : ", FAIL"}]
    }
    return $v
}

# reports/rlc.md: the issue-6 nets (every case but tree and line): sizes, every gate's worst
# value and limit per net and family, the SPEF copies' missing K, and the run's counts.
# UNMET.md rows of the gates: one per net and reason whose sta gate is unmet, the worst over
# families, drivers and transitions. A reason of the net (loops, inductors) is issue 6's; sta
# behind a cell's shipped Liberty missing on an RC tree is issue 7's, one row per cell and family.
proc ::wovel::signoff::unmet_rows {gates} {
    set unmet [dict create]
    set why [dict create]
    foreach g $gates {
        lassign $g gate scope res
        if {$gate ne "sta_wire_vs_spice" || ![dict exists $res unmet]} continue
        set key [lindex $scope 0]
        if {[string match "sta with the kit's Liberty*" [dict get $res unmet]]} { set key $scope }
        dict lappend unmet $key {*}[dict get $res all]
        dict set why $key [dict get $res unmet]
    }
    set rows {}
    dict for {key items} $unmet {
        set c [::wovel::gate::collect $items]
        set w [dict get $c worst]
        set issue [expr {[llength $key] > 1 ? 7 : 6}]
        set where [expr {[llength $key] > 1 ? "[lindex $key 0] behind [lindex $key 1] [lindex $key 2]" : $key}]
        lappend rows [::wovel::unmet::row "sta wire delay vs ngspice on $where ([dict get $why $key])" $issue \
            [format "%+.4g %%: sta %.4g ps, ngspice %.4g ps (%s %s, %s %s, %s ns); %d of %d values out" \
                [expr {100 * [dict get $w rel_err]}] [expr {1e12 * [dict get $w value]}] \
                [expr {1e12 * [dict get $w ref]}] [dict get $w sink] [dict get $w edge] [dict get $w family] [dict get $w cell] \
                [dict get $w transition] [llength [dict get $c violations]] [llength $items]] \
            "max(10 %, 2 ps)"]
    }
    return $rows
}

proc ::wovel::signoff::rlc_text {gates info spef_k times} {
    set names {}
    foreach n [dict keys $info] { if {$n ni {tree line}} { lappend names $n } }
    set out "# RLC and mesh sign-off (issue 6)\n\n"
    append out [join {
        "Written by `bin/wovel signoff -rlc_report` (tests/signoff.test runs the same sign-off) at"
        "ss_n40C_1v44 (1.44 V, -40 C), ngspice 45, OpenSTA 3.1.0; `make signoff` writes out/rlc.md."
        "Worst = the value nearest its limit (largest used/allowed) over both formats' decks, the"
        "three input transitions (0.05/0.2/0.8 ns) and both edges. Gate 3: inv_2 of the family"
        "drives the net, inv_2 receivers at every far end; on a bus each quiet line's near end is"
        "held by an inv_2 with its input tied to VDD (output at 0 V, the level the reduction holds"
        "it at). noise: peak |v - 0 V| at a quiet line's far end; overshoot: past VDD on the rising"
        "edge, below 0 V on the falling one, at the switching sinks (0 if none); both full vs"
        "reduced, on the nets with inductors. Moments and Elmore delays have a floor of 1e-6 of"
        "the net's largest of that order, for a moment that is 0 by structure (the third line of"
        "coupled3 at m1); where it governs the worst shows as `used x of the floor`. The ngspice"
        "reference of a SPEF deck is the SPICE copy, except on the buses (K only in SPICE): there"
        "it is the SPEF net itself."
    } \n]
    append out "\n\n"
    append out "## Sizes (nodes / elements: R, C, L, K, G lines)\n\n"
    append out "| net | format | input | written | status | ports | held at 0 V | method | order | q | claims |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $names {
        foreach fmt {spice spef} {
            set rep [dict get $info $name report $fmt]
            set sz [dict get $rep sizes]
            append out [format "| %s | %s | %d / %d | %d / %d | %s | %d | %s | %s | %d | %d | m0..m%d |\n" $name $fmt \
                [dict get $sz input_nodes] [dict get $sz input_elements] [dict get $sz output_nodes] [dict get $sz output_elements] \
                [dict get $rep status] [llength [dict get $rep ports]] \
                [expr {[llength [dict get $rep held]] ? [join [dict get $rep held] {, }] : "-"}] \
                [dict get $rep method] [dict get $rep order] [dict get $rep q] [expr {[dict get $rep claimed_moments] - 1}]]
        }
    }
    append out "\n## Worst value per gate, net and driver family\n\n"
    append out [join {
        "Gates 1 and 2 do not depend on the family (same numbers on both rows; worst over the SPICE"
        "and SPEF decks). Limits: moments and Elmore 1 %; passivity ratio >= -1e-9 and no crossing;"
        "delay/slew max(5 %, 2 ps); overshoot and noise max(5 %, 10 mV), shown as reduced - full"
        "of full; sta max(10 %, 2 ps). A cell past its limit says FAIL or unmet; the full table"
        "(values checked, where) is in reports/spine.md."
    } \n]
    append out "\n\n| net | family | moments | Elmore vs tree walk | Elmore vs ngspice AC | passivity ratio | delay/slew | overshoot | noise | sta wire vs ngspice |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $names {
        foreach fam $::wovel::config::families {
            set row [list $name $fam]
            foreach col {moments elmore_vs_tree_walk elmore_ac passivity reduced_vs_full overshoot noise sta_wire_vs_spice} {
                lappend row [rlc_cell $gates $name $fam $col]
            }
            append out "| [join $row { | }] |\n"
        }
    }
    set rows [unmet_rows $gates]
    if {[llength $rows]} {
        append out "\n## Unmet (rows of UNMET.md)\n\n"
        append out "sta is no reference on these nets (or behind these cells' shipped Liberty); the bound stays and each is a row of UNMET.md:\n\n"
        append out "$::wovel::unmet::header\n|---|---|---|---|\n[join $rows \n]\n"
    }
    if {[dict size $spef_k]} {
        append out "\n## The SPEF copies have no K (information, not a gate)\n\n"
        append out "Full bus from SPEF (no mutual inductance) against the full SPICE bus, ngspice, all families and transitions:\n\n"
        dict for {name items} $spef_k {
            set d [::wovel::gate::collect [lsearch -all -inline -regexp $items {gate reduced_vs_full}]]
            set n [::wovel::gate::collect [lsearch -all -inline -regexp $items {gate noise}]]
            set dw [dict get $d worst]
            set nw [dict get $n worst]
            append out [format "- %s: delay/slew worst %+.3g %% (%.3g ps, %s %s %s); noise worst %+.3g mV of %.3g mV (%s %s)\n" $name \
                [expr {100 * [dict get $dw rel_err]}] [expr {1e12 * [dict get $dw abs_err]}] [dict get $dw sink] [dict get $dw edge] [dict get $dw kind] \
                [expr {1e3 * [dict get $nw abs_err]}] [expr {1e3 * [dict get $nw ref]}] [dict get $nw sink] [dict get $nw edge]]
        }
    }
    append out [format "\nRun: %d ngspice stage runs and %d sta runs with %d workers (reductions and AC %.1f s, ngspice %.0f s, sta %.0f s).\n" \
        [dict get $times bench_runs] [dict get $times sta_runs] [dict get $times workers] \
        [expr {[dict get $times reduce_ms] / 1e3}] [expr {[dict get $times bench_ms] / 1e3}] [expr {[dict get $times sta_ms] / 1e3}]]
    return $out
}

# reports/drivers.md (issue 7): the cells' functions and arcs as the DC runs found them, the
# grid's worst values per cell and family, histograms per family, the settle factors, decks run
# and CPU seconds.
proc ::wovel::signoff::drivers_text {res rundir} {
    set gates [dict get $res gates]
    set times [dict get $res times]
    set out "# Every driver (issue 7)\n\n"
    append out [join [list \
        "Written by `bin/wovel signoff -drivers_report` (grid `[dict get $times grid]`) at ss_n40C_1v44" \
        "(1.44 V, -40 C), ngspice 45, OpenSTA 3.1.0. Each deck: the arc's pin ramps (rise, then fall)," \
        "its other inputs tied to their rails as the arc says, inv_2 of the same library at every" \
        "sink; on a bus the quiet lines held by inv_2 (input at VDD). Gates: delay and slew, reduced vs" \
        "full, max(5 %, 2 ps) per sink and edge; sta's wire delay (the kit's Liberty of the driver)" \
        "vs the full ngspice run, max(10 %, 2 ps)."] \n]
    append out "\n\n"
    append out [pair_text]
    append out "\n## Functions and arcs from the DC runs\n\n"
    append out "Every input combination simulated at the corner (one .op per cell); output levels within 0.1 VDD of a rail.\n"
    append out "Arcs: pin, sense (+ positive_unate, - negative_unate) and the side inputs that sensitise it.\n\n"
    append out "| cell | function (hd = hdll) | arcs | vs shipped hd and hdll |\n|---|---|---|---|\n"
    set cells [grid_cells]
    set chk [dict create]
    foreach fam $::wovel::config::families {
        dict set chk $fam [dict get [::wovel::arcs::check $fam -cells $cells -rundir [file join $rundir arcs]] cells]
    }
    foreach c $cells {
        set h [dict get $chk hd [::wovel::bench::cell_name hd $c]]
        set l [dict get $chk hdll [::wovel::bench::cell_name hdll $c]]
        set fn [dict get $h function]
        if {[dict get $l function] ne $fn} { append fn " (hdll: [dict get $l function])" }
        set arcs [lmap a [dict get $h arcs] {
            string cat [dict get $a pin] [expr {[dict get $a sense] eq "positive_unate" ? "+" : "-"}] \
                [expr {[dict get $a when] eq "" ? "" : " ([dict get $a when])"}]
        }]
        set harcs [lmap a [dict get $h arcs] {list [dict get $a pin] [dict get $a sense] [dict get $a side]}]
        set larcs [lmap a [dict get $l arcs] {list [dict get $a pin] [dict get $a sense] [dict get $a side]}]
        if {$harcs ne $larcs} { lappend arcs "(hdll differs)" }
        set probs [concat [dict get $h problems] [dict get $l problems]]
        set v [expr {[llength $probs] ? "MISMATCH: [join $probs {; }]" : "agree"}]
        append out "| $c | `[string map {| \\|} $fn]` | [join $arcs {, }] | $v |\n"
    }

    append out "\n## Grid: worst per cell and family\n\n"
    append out "Worst over every arc, net, transition, sink and edge run; reduced = both reduced decks (SPICE- and SPEF-read).\n\n"
    append out "The sta column covers the RC trees (tree, line, ladder): on the meshes sta drops the loop resistors and on the\n"
    append out "nets with inductors the inductors, so there it is no reference (rows of UNMET.md, issue 6).\n\n"
    append out "| cell | family | arcs | decks | worst delay, reduced vs full | worst slew, reduced vs full | worst sta wire delay vs ngspice (RC trees) |\n"
    append out "|---|---|---|---|---|---|---|\n"
    set decks [dict create]
    dict for {tag r} [dict get $res bench] {
        foreach e [dict get $res entries] {
            if {[string first "_[dict get $e family]_[dict get $e cell]_[dict get $e id]_" $tag] >= 0} {
                dict incr decks [list [dict get $e family] [dict get $e cell]]
                break
            }
        }
    }
    foreach c $cells {
        foreach fam $::wovel::config::families {
            set narcs [llength [lmap e [dict get $res entries] {
                expr {[dict get $e family] eq $fam && [dict get $e cell] eq $c ? 1 : [continue]}}]]
            if {!$narcs} continue
            set row [list $c $fam $narcs [expr {[dict exists $decks [list $fam $c]] ? [dict get $decks [list $fam $c]] : 0}]]
            foreach {gate kind} {reduced_vs_full delay reduced_vs_full slew sta_wire_vs_spice wire_delay} {
                set items {}
                set unmet 0
                foreach g $gates {
                    lassign $g gn scope r
                    if {$gn ne $gate || [lindex $scope 1] ne $fam} continue
                    # sta is no reference on the meshes and the nets with inductors (UNMET.md, issue 6).
                    if {[dict exists $r unmet] && [string match "sta drops*" [dict get $r unmet]]} continue
                    foreach it [dict get $r all] {
                        if {[dict get $it cell] eq $c && [dict get $it kind] eq $kind} { lappend items $it }
                    }
                    if {[dict exists $r unmet]} {
                        foreach v [dict get $r violations] { if {[dict get $v cell] eq $c} { set unmet 1 } }
                    }
                }
                if {![llength $items]} { lappend row "n/a (no RC tree in this grid)"; continue }
                set col [::wovel::gate::collect $items]
                set w [dict get $col worst]
                set cell [format "%+.3g %% (%+.3g ps) %s %s %s %s ns" [expr {100 * [dict get $w rel_err]}] \
                    [expr {1e12 * [dict get $w abs_err]}] [dict get $w net] [dict get $w arc] [dict get $w edge] [dict get $w transition]]
                set nv [llength [dict get $col violations]]
                if {$nv} { append cell [expr {$unmet ? ", $nv of [llength $items] unmet" : ", FAIL ($nv)"}] }
                lappend row $cell
            }
            append out "| [join $row { | }] |\n"
        }
    }
    foreach gate {reduced_vs_full sta_wire_vs_spice} {
        foreach fam $::wovel::config::families {
            set items {}
            foreach g $gates {
                lassign $g gn scope r
                if {$gn ne $gate || [lindex $scope 1] ne $fam} continue
                if {[dict exists $r unmet] && [string match "sta drops*" [dict get $r unmet]]} continue
                lappend items {*}[dict get $r all]
            }
            if {![llength $items]} continue
            set what [expr {$gate eq "sta_wire_vs_spice" ? "all cells, RC trees" : "all cells, all nets"}]
            append out "\n$gate, $fam ($what): |relative error| histogram over [llength $items] values\n```\n"
            append out [::wovel::gate::histogram $items {0.001 0.01 0.1 0.5 1 2 5 10 50}] "\n```\n"
        }
    }
    append out "\n## The CI sample (`-grid sample`, tests/signoff.test)\n\n"
    append out "inv_2 on every net, transition and family, and these 20 arcs (both edges in every deck),\n"
    append out "touching every cell in both libraries, both senses, both senses of each non-unate pin and every net family:\n\n"
    append out "| family | cell | arc (pin, side inputs) | net | transition (ns) |\n|---|---|---|---|---|\n"
    variable sample
    foreach e $sample {
        lassign $e fam c pin side net t
        set sd [expr {[dict size $side] ? " ([join [lmap {p v} $side {string cat $p = $v}]])" : ""}]
        append out "| $fam | $c | $pin$sd | $net | $t |\n"
    }
    append out "\n## Settle per arc\n\n"
    append out "Each deck allows the case's settle (sized on inv_2) times the arc's factor: max(1, 1.25 x its slowest\n"
    append out "20-80 slew on `tree` at 0.2 ns / inv_2's slowest of either library), measured by the run itself.\n\n"
    append out "| family | cell | arcs | slowest slew on tree (ns) | factor |\n|---|---|---|---|---|\n"
    set byc [dict create]
    dict for {key f} [dict get $res calib factors] {
        lassign $key fam c id
        dict lappend byc [list $fam $c] [list [dict get $res calib slews $key] $f]
    }
    dict for {k vs} $byc {
        set sl [range_text [lmap v $vs {expr {1e9 * [lindex $v 0]}}] %.3f]
        set fs [range_text [lmap v $vs {lindex $v 1}] %.2f]
        append out "| [lindex $k 0] | [lindex $k 1] | [llength $vs] | $sl | $fs |\n"
    }
    append out [format "\nRun: %d arcs, %d ngspice decks (%d found done in the run folder), %.0f s ngspice CPU over all decks (each log's GNU time), %d sta runs;\
        this run %.0f s CPU and %.0f s wall in all with %d worker(s).\n" \
        [dict get $times arcs] [dict get $times bench_runs] [dict get $times bench_cached] [dict get $times bench_cpu_s] \
        [dict get $times sta_runs] [dict get $times cpu_s] [expr {[dict get $times wall_ms] / 1e3}] [dict get $times workers]]
    return $out
}

# The range of VALUES as FMT gives them: "least - largest", or the one value where they print
# the same.
proc ::wovel::signoff::range_text {values fmt} {
    set s [lsort -real $values]
    set lo [format $fmt [lindex $s 0]]
    set hi [format $fmt [lindex $s end]]
    if {$lo eq $hi} { return $lo }
    return "$lo - $hi"
}

# The pair check's section of drivers.md: each grid cell in the three views of both libraries,
# its signal pins with their direction where netlist, LEF and Liberty agree.
proc ::wovel::signoff::pair_text {} {
    set res [::wovel::cells::pair_check -cells [grid_cells]]
    set out "## Pair check (`bin/wovel cells`)\n\n"
    append out "Found in the Liberty / transistor netlist / cell LEF of each library; pin directions from the\n"
    append out "netlist's structure and the LEF, the Liberty checked against them (supplies: VPWR VPB power, VGND VNB ground).\n\n"
    append out "| cell | hd | hdll | signal pins | result |\n|---|---|---|---|---|\n"
    set rows [dict create]
    foreach r [dict get $res rows] { dict set rows [dict get $r cell] [dict get $r lib] $r }
    foreach c [grid_cells] {
        set line [list $c]
        set probs {}
        set pins {}
        foreach lib {hd hdll} {
            if {![dict exists $rows $c $lib]} { lappend line "not checked"; continue }
            set r [dict get $rows $c $lib]
            lappend line [join [lmap v {liberty netlist lef} {expr {[dict get $r $v] ? $v : "no $v"}}] " / "]
            lappend probs {*}[dict get $r problems]
            if {$lib eq "hd"} {
                dict for {p d} [dict get $r pins] {
                    set roles [lsort -unique [lmap k {netlist lef liberty} {expr {[dict exists $d $k] ? [dict get $d $k] : "missing"}}]]
                    if {[lindex $roles 0] in {power ground}} continue
                    lappend pins "$p [join $roles /]"
                }
            }
        }
        lappend line [join $pins {, }] [expr {[llength $probs] ? "MISMATCH: [join $probs {; }]" : "pair complete, directions agree"}]
        append out "| [join $line { | }] |\n"
    }
    foreach p [dict get $res pairs] { append out "\n- $p" }
    append out "\nA real hd cell that hdll lacks is reported by name (tests/cells.test: sky130_fd_sc_hd__a2111o_1, missing in all three hdll views).\n"
    return $out
}
