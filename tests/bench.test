# Guards the ngspice stage bench (tcl/wovel/bench.tcl, liberty.tcl, pool.tcl, decks/stage.sp.tmpl):
# the Liberty header conventions it reads, the cell netlists it builds from the kit, that hd and
# hdll stage runs give plausible, distinct delays and slews, that its measurement code and ramp
# convention reproduce an analytic RC response within 1 %, and that a failed or unsettled
# measurement or a broken net file is an error naming the deck and the measurement, never a
# number; that a bus's quiet lines are held at rest with noise measured at their far ends and
# that overshoot reproduces an analytic R-L-C response within 1 %. It fails by a wrong header value, a wrong cell netlist (e.g. CDL stress parameters
# kept), a measurement off its analytic value, or a bad run that returns a result.
# Kit tests need $PDK_ROOT with the sky130 files and ngspice on PATH; without them the file
# fails each of them naming what is missing (constraint kit, tests/needs.tcl).
# Run: tclsh tests/all.tcl bench  (about 30 s, 4 workers)

package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
if {[lsearch -exact $auto_path [file join [file dirname $::here] tcl]] < 0} {
    lappend auto_path [file join [file dirname $::here] tcl]
}
package require wovel

source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate kit {hd hdll ngspice}
testConstraint shell [expr {[auto_execok sh] ne ""}]

set ::tmp [file join [::wovel::bench::TempDir] wovel_bench_test_[pid]]
file mkdir $::tmp
set ::workers [expr {min(4, [::wovel::pool::default_workers])}]

# ---- test nets ----------------------------------------------------------------------------
# Uniform RC line: NSEG segments, series R then shunt C per segment, pins drv snk.
proc line_net {name nseg rtot ctot} {
    set path [file join $::tmp $name.sp]
    set ch [open $path w]
    puts $ch "* $nseg-segment uniform RC line, $rtot ohm, $ctot F"
    puts $ch ".subckt $name drv snk"
    set prev drv
    for {set i 1} {$i <= $nseg} {incr i} {
        set n [expr {$i == $nseg ? "snk" : "n$i"}]
        puts $ch "R$i $prev $n [expr {double($rtot) / $nseg}]"
        puts $ch "C$i $n 0 [expr {double($ctot) / $nseg}]"
        set prev $n
    }
    puts $ch ".ends $name"
    close $ch
    return $path
}
proc write_net {name text} {
    set path [file join $::tmp $name.sp]
    set ch [open $path w]
    puts $ch $text
    close $ch
    return $path
}
# Two-sink tree: a long branch to u1:A, a short one to u2/A (pin names as in SPEF).
set ::tree [write_net tree2 {
* two-sink RC tree
.subckt tree2 drv u1:A u2/A
R1 drv m 300
C1 m 0 20f
R2 m a1 250
C2 a1 0 30f
R3 a1 u1:A 250
C3 u1:A 0 30f
R4 m u2/A 150
C4 u2/A 0 15f
.ends tree2}]
set ::line [line_net line50 50 893 0.2e-12]
# One R, one C: tau = 100 ps, solved analytically below.
set ::rc1 [write_net rc1 {
.subckt rc1 drv snk
R1 drv snk 1000
C1 snk 0 100f
.ends rc1}]
# The sink is held at ground through 1 ohm: it never crosses any threshold.
set ::grounded [write_net grounded {
.subckt grounded drv snk
R1 drv snk 893
C1 snk 0 0.2p
R2 snk 0 1
.ends grounded}]
set ::broken [write_net broken {
.subckt broken drv snk
R1 drv n1 100
R2 n1
C1 snk 0 10f
.ends broken}]

proc job {family net subckt pins t settle tag args} {
    dict create family $family net_file $net subckt $subckt pins $pins transition $t \
        settle $settle tag $tag {*}$args
}

# Analytic response of R-C to a linear 0..1 ramp of length T (tau = RC), at time t from the
# ramp start; and its crossing time of level x (bisection: the response is monotonic).
proc rc_ramp {t T tau} {
    if {$t <= 0} { return 0.0 }
    if {$t <= $T} { return [expr {($t - $tau * (1 - exp(-$t / $tau))) / $T}] }
    return [expr {1 - $tau / $T * (exp(-($t - $T) / $tau) - exp(-$t / $tau))}]
}
proc rc_cross {x T tau} {
    set lo 0.0
    set hi [expr {$T + 50 * $tau}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[rc_ramp $mid $T $tau] < $x} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2}]
}
proc within {got want rel} {
    if {abs($got - $want) <= $rel * abs($want)} { return ok }
    return "got $got want $want (off [format %.3f [expr {($got / $want - 1) * 100}]] %)"
}

# ---- (a) Liberty headers ------------------------------------------------------------------
test bench-a.1 {both families' headers: thresholds, derate, corner} -constraints kit -body {
    set out {}
    foreach fam {hd hdll} {
        set h [::wovel::liberty::family_header $fam]
        set row [list $fam]
        foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                   output_threshold_pct_fall slew_lower_threshold_pct_rise
                   slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
                   slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage
                   nom_temperature time_unit capacitive_load_unit} {
            lappend row [dict get $h $a]
        }
        lappend out $row
    }
    join $out \n
} -result "hd 50 50 50 50 20 20 80 80 1 1.44 -40 1ns {1 pf}
hdll 50 50 50 50 20 20 80 80 0.75 1.44 -40 1ns {1 pf}"

test bench-a.2 {header reading stops at the first cell group} -constraints kit -body {
    set t0 [clock microseconds]
    ::wovel::liberty::family_header hdll
    expr {[clock microseconds] - $t0 < 500000}
} -result 1

test bench-a.3 {gzip header, quotes and numbers; missing thresholds name the file} -body {
    set lib [file join $::tmp fake.lib.gz]
    set ch [open $lib wb]
    zlib push gzip $ch
    puts $ch "library (\"fake\") {\n  time_unit : \"1ns\" ;\n  nom_voltage : 1.8000 ;\n\
              capacitive_load_unit(1.000, \"ff\");\n  operating_conditions (x) {\n\
              voltage : 9 ;\n  }\n  cell (\"a\") { area : 1 ; }\n}"
    close $ch
    catch {::wovel::liberty::read_header $lib} msg
    list [string match "*$lib*slew_derate_from_library*" $msg] [string match *input_threshold_pct_rise* $msg]
} -result {1 1}

test bench-a.4 {header values: quotes stripped, numbers normalised, groups skipped} -body {
    set lib [file join $::tmp fake2.lib]
    set ch [open $lib w]
    puts $ch "library (fake2) {\n /* comment : 3 ; */\n time_unit : \"1ns\" ;\n nom_voltage : 1.8000 ;"
    foreach a {input_threshold_pct output_threshold_pct} {
        foreach e {rise fall} { puts $ch " ${a}_$e : 50.0 ;" }
    }
    foreach e {rise fall} {
        puts $ch " slew_lower_threshold_pct_$e : 10.0 ;\n slew_upper_threshold_pct_$e : 90.0 ;"
    }
    puts $ch " slew_derate_from_library : 0.8 ;\n capacitive_load_unit(1.000, \"ff\");"
    puts $ch " operating_conditions (x) {\n  voltage : 9 ;\n }\n voltage : 1 ;\n cell (a) { area : 1 ; }\n}"
    close $ch
    set h [::wovel::liberty::read_header $lib]
    list [dict get $h library] [dict get $h time_unit] [dict get $h nom_voltage] \
        [dict get $h capacitive_load_unit] [dict get $h slew_derate_from_library] \
        [dict get $h voltage] [dict exists $h area] [dict exists $h comment]
} -result {fake2 1ns 1.8 {1 ff} 0.8 1 0 0}

# ---- cell netlists and the model include ----------------------------------------------------
test bench-cell.1 {hd and hdll inv_2: pin order, X devices, no CDL stress parameters} -constraints kit -body {
    set out {}
    foreach fam {hd hdll} {
        set t [::wovel::bench::cell_subckt $fam inv_2]
        set lines [split $t \n]
        set devs [lrange $lines 1 end-1]
        lappend out [lrange [lindex $lines 0] 2 end] [lindex $lines end] \
            [llength [lsearch -all -regexp $devs {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8}]] \
            [regexp {\m(sa|sb|sd|mult|area|perim|topography)=} $t]
    }
    set out
} -result {{A VGND VNB VPB VPWR Y} .ends 4 0 {A VGND VNB VPB VPWR Y} .ends 2 0}

test bench-cell.2 {hdll CDL mapping keeps w, l and m} -constraints kit -body {
    lsort [lrange [split [::wovel::bench::cell_subckt hdll inv_2] \n] 1 end-1]
} -result {{XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2} {XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=2}}

test bench-model.1 {trimmed ss model include: absolute includes of the ss section only} -constraints kit -body {
    set p [::wovel::bench::write_model_include [file join $::tmp models]]
    set ch [open $p r]
    set t [read $ch]
    close $ch
    set inc [regexp -all -inline -line {^\.include\s+"([^"]+)"} $t]
    set ok 1
    foreach {-> f} $inc {
        if {[file pathtype $f] ne "absolute" || ![file exists $f]} { set ok 0 }
    }
    list $ok [expr {[llength $inc] / 2}] [regexp {parameters_fet_ss\.spice} $t] \
        [regexp -nocase {\.lib|\.endl|_tt\.spice|_ff\.spice} [join [lrange [split $t \n] 1 end] \n]]
} -result {1 13 1 0}

# ---- (b), (c): successful runs, one pool run for all of them --------------------------------
set ::results {}
set ::runerr ""
if {[testConstraint kit]} {
    set jobs {}
    foreach fam {hd hdll} {
        lappend jobs [job $fam $::line line50 {drv snk} 0.2 20 line_$fam]
        lappend jobs [job $fam $::tree tree2 {drv u1:A u2/A} 0.05 20 tree_$fam]
        lappend jobs [job $fam $::rc1 rc1 {drv snk} 0.2 2 rc_$fam driver ideal receiver none]
    }
    set t0 [clock milliseconds]
    if {[catch {::wovel::bench::run_stages $jobs -workers $::workers \
                    -rundir [file join $::tmp run_ok]} r]} {
        set ::runerr $r
    } else {
        foreach x $r { dict set ::results [dict get $x tag] $x }
    }
    puts "bench: [llength $jobs] decks in [expr {[clock milliseconds] - $t0}] ms with $::workers workers"
}
proc res {tag} {
    if {$::runerr ne ""} { error $::runerr }
    dict get $::results $tag
}

test bench-b.1 {hd and hdll line runs: positive, plausible, SI, rise != fall, hdll != hd} -constraints kit -body {
    set bad {}
    foreach fam {hd hdll} {
        set r [res line_$fam]
        foreach e {rise fall} {
            set d [dict get $r sinks snk $e delay]
            set s [dict get $r sinks snk $e slew]
            set w [dict get $r wire snk $e]
            # inv_2 into 0.2 pF at ss/-40 C: tens of ps to a few ns; the line's own Elmore
            # delay is R*C/2 = 89 ps, its 50 % wire delay a little above.
            if {!($d > 1e-11 && $d < 1e-8)} { lappend bad "$fam $e delay $d" }
            if {!($s > 1e-11 && $s < 2e-8)} { lappend bad "$fam $e slew $s" }
            if {!($w > 80e-12 && $w < 110e-12)} { lappend bad "$fam $e wire $w" }
            if {abs($d - [dict get $r driver_out $e] - $w) > 1e-15} { lappend bad "$fam $e wire sum" }
        }
        foreach q {delay slew} {
            if {[dict get $r sinks snk rise $q] == [dict get $r sinks snk fall $q]} {
                lappend bad "$fam rise == fall $q"
            }
        }
    }
    foreach e {rise fall} {
        if {[dict get [res line_hd] sinks snk $e delay] == [dict get [res line_hdll] sinks snk $e delay]} {
            lappend bad "hd == hdll $e delay"
        }
    }
    set bad
} -result {}

test bench-b.2 {two-sink tree: both sinks measured, farther sink later} -constraints kit -body {
    set bad {}
    foreach fam {hd hdll} {
        set r [res tree_$fam]
        if {[lsort [dict keys [dict get $r sinks]]] ne {u1:A u2/A}} { lappend bad "$fam sinks" }
        foreach e {rise fall} {
            foreach p {u1:A u2/A} {
                if {[dict get $r wire $p $e] <= 0} { lappend bad "$fam $p $e wire" }
            }
            if {[dict get $r wire u1:A $e] <= [dict get $r wire u2/A $e]} { lappend bad "$fam $e order" }
        }
    }
    set bad
} -result {}

test bench-c.1 {ideal ramp into one RC: slew and delay match the analytic response to 1 %} -constraints kit -body {
    set bad {}
    foreach fam {hd hdll} {
        set r [res rc_$fam]
        set h [::wovel::liberty::family_header $fam]
        set der [dict get $h slew_derate_from_library]
        set t 0.2e-9
        set tau 100e-12
        foreach e {rise fall} {
            set lo [expr {[dict get $h slew_lower_threshold_pct_$e] / 100.0}]
            set hi [expr {[dict get $h slew_upper_threshold_pct_$e] / 100.0}]
            set T [expr {$t * $der / ($hi - $lo)}]
            # The ramp itself, measured at the driver pin, reads back as the Liberty transition.
            set c [within [dict get $r driver_slew $e] $t 0.01]
            if {$c ne "ok"} { lappend bad "$fam $e input slew $c" }
            # RC response: falling is the mirror image of rising for a linear RC.
            set slew [expr {([rc_cross $hi $T $tau] - [rc_cross $lo $T $tau]) / $der}]
            set x50 [expr {[dict get $h output_threshold_pct_$e] / 100.0}]
            set dly [expr {[rc_cross $x50 $T $tau] - $T * [dict get $h input_threshold_pct_$e] / 100.0}]
            set c [within [dict get $r sinks snk $e slew] $slew 0.01]
            if {$c ne "ok"} { lappend bad "$fam $e slew $c" }
            set c [within [dict get $r sinks snk $e delay] $dly 0.01]
            if {$c ne "ok"} { lappend bad "$fam $e delay $c" }
            if {[dict get $r driver_out $e] > 1e-15} { lappend bad "$fam driver_out not zero" }
        }
    }
    set bad
} -result {}

# ---- (d), (e): failures are errors naming deck, tag and measurement ------------------------
test bench-d.1 {a sink that never crosses: error names the measurement, no result} -constraints kit -body {
    set rc [catch {::wovel::bench::run_stages [list [job hd $::grounded grounded {drv snk} 0.2 2 gnd_hd]] \
                       -workers 1 -rundir [file join $::tmp run_gnd]} msg]
    list $rc [string match "*gnd_hd.sp*tag gnd_hd*measurement dly_s1_fall (sink snk*failed*" $msg]
} -result {1 1}

test bench-d.2 {settle far too short: unsettled edge is an error, not a number} -constraints kit -body {
    set rc [catch {::wovel::bench::run_stages [list [job hdll $::line line50 {drv snk} 0.2 0.3 short_hdll]] \
                       -workers 1 -rundir [file join $::tmp run_short]} msg]
    list $rc [string match "*short_hdll.sp*tag short_hdll*measurement end_s1_fall (sink snk, fall edge) unsettled*" $msg]
} -result {1 1}

test bench-e.1 {a broken net file: error names the deck and ngspice's complaint} -constraints kit -body {
    set rc [catch {::wovel::bench::run_stages [list [job hd $::broken broken {drv snk} 0.2 2 brk]] \
                       -workers 1 -rundir [file join $::tmp run_brk]} msg]
    list $rc [string match "*deck [file join $::tmp run_brk decks brk.sp] (tag brk)*too few nodes*" $msg]
} -result {1 1}

test bench-e.2 {all jobs run before the error; the good job's deck ran too} -constraints kit -body {
    set rc [catch {::wovel::bench::run_stages [list [job hd $::broken broken {drv snk} 0.2 2 brk2] \
                                                  [job hd $::rc1 rc1 {drv snk} 0.2 2 good2 driver ideal receiver none]] \
                       -workers 2 -rundir [file join $::tmp run_brk2]} msg]
    list $rc [string match "1 of 2 bench run(s) failed*" $msg] \
        [file exists [file join $::tmp run_brk2 decks good2.log]]
} -result {1 1 1}

# ---- (f) buses and inductance: quiet lines, noise, overshoot --------------------------------
# Guards the quiet-line bench (a bus's other drivers held at rest by an inv_2 with its input
# tied high, the peak noise at their far ends) and the overshoot measurement. Fails if the
# overshoot of an underdamped series R-L-C behind an ideal ramp is more than 1 % off its
# analytic value, if a quiet far end gets a delay or no noise, if a switching sink gets noise,
# or if a job with bad quiet pins returns a result instead of an error.
set ::rlc1 [write_net rlc1 {
.subckt rlc1 drv snk
R1 drv m 100
L1 m snk 100n
C1 snk 0 1p
.ends rlc1}]
set ::bus2 [write_net bus2 {
.subckt bus2 a b sa sb
R1 a sa 2k
C1 sa 0 50f
R2 b sb 2k
C2 sb 0 50f
Cc sa sb 50f
.ends bus2}]

# Unit-step response of R-L-C (a = R/2L, w = damped frequency) integrated from 0 to t, so that
# a 0..1 ramp of length T gives y(t) = (S(t) - S(t - T)) / T.
proc rlc_S {t a w} {
    if {$t <= 0} { return 0.0 }
    set F [expr {exp(-$a * $t) * (-2 * $a * cos($w * $t) + ($w - $a * $a / $w) * sin($w * $t)) / ($a * $a + $w * $w)}]
    set F0 [expr {-2 * $a / ($a * $a + $w * $w)}]
    return [expr {$t - ($F - $F0)}]
}

test bench-f.1 {ideal ramp into R-L-C: the overshoot matches the analytic ramp response to 1 %, both edges} -constraints kit -body {
    set r [lindex [::wovel::bench::run_stages [list [job hd $::rlc1 rlc1 {drv snk} 0.05 12 rlc_hd driver ideal receiver none]] \
        -workers 1 -rundir [file join $::tmp run_rlc]] 0]
    set a [expr {100 / (2 * 100e-9)}]
    set w [expr {sqrt(1 / (100e-9 * 1e-12) - $a * $a)}]
    set T [dict get $r ramp rise]
    set peak 0.0
    for {set k 0} {$k < 20000} {incr k} {
        set t [expr {$T + $k * 0.5e-12}]
        set peak [expr {max($peak, ([rlc_S $t $a $w] - [rlc_S [expr {$t - $T}] $a $w]) / $T)}]
    }
    set want [expr {1.44 * ($peak - 1)}]
    set bad {}
    foreach e {rise fall} {
        set c [within [dict get $r sinks snk $e overshoot] $want 0.01]
        if {$c ne "ok"} { lappend bad "$e $c" }
    }
    list [expr {$want > 0.5}] $bad [dict get $r noise]
} -result {1 {} {}}

test bench-f.2 {bus: the quiet line is held, its far end gives noise and no delay; the driven far end gives delay} -constraints kit -body {
    set r [lindex [::wovel::bench::run_stages [list [job hd $::bus2 bus2 {a b sa sb} 0.05 10 bus_hd quiet b quiet_sinks sb]] \
        -workers 1 -rundir [file join $::tmp run_bus]] 0]
    set f [open [dict get $r deck]]; set deck [read $f]; close $f
    set out [list [dict keys [dict get $r sinks]] [dict keys [dict get $r wire]] [dict keys [dict get $r noise]]]
    foreach e {rise fall} {
        set n [dict get $r noise sb $e]
        lappend out [expr {$n > 0.01 && $n < 0.72}]
    }
    lappend out [regexp -line {^Xq1 qtie .* q1 sky130_fd_sc_hd__inv_2$} $deck] [regexp -line {^Vqtie qtie 0 1.44$} $deck] \
        [regexp -line {^Xnet drv q1 s2 s3 bus2$} $deck]
} -result {sa sa sb 1 1 1 1 1}

test bench-f.3 {bad quiet pins are errors naming the job, never a result} -constraints kit -body {
    set out {}
    foreach {extra pat} {
        {quiet x} {*quiet pin 'x' is not a non-driver pin*}
        {quiet b quiet_sinks {sa sb}} {*no switching sink is left*}
        {quiet b quiet_sinks b} {*both a quiet line's driver and its sink*}
        {quiet b driver ideal} {*quiet lines need a driver cell*}
    } {
        set rc [catch {::wovel::bench::run_stages [list [job hd $::bus2 bus2 {a b sa sb} 0.05 10 badq {*}$extra]] \
            -workers 1 -rundir [file join $::tmp run_badq]} msg]
        lappend out $rc [string match $pat $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# ---- pool ---------------------------------------------------------------------------------
test bench-pool.1 {pool: results in order, exit codes, at most N at once, per-worker cwd} -constraints shell -body {
    set dirs {}
    foreach k {0 1} {
        lappend dirs [file join $::tmp pool$k]
        file mkdir [lindex $dirs end]
    }
    set cmds {}
    for {set i 0} {$i < 6} {incr i} {
        # Six 0.2 s commands on two workers take at least 0.6 s; three at once would take 0.4 s.
        lappend cmds [list sh -c "echo \$(pwd) \$HOME; sleep 0.2; exit [expr {$i % 3 == 2}]"]
    }
    set t0 [clock milliseconds]
    set r [::wovel::pool::run $cmds -workers 2 -dirs $dirs \
               -env [list apply {{dirs k} {dict create HOME [lindex $dirs $k]}} $dirs]]
    set ms [expr {[clock milliseconds] - $t0}]
    set ok 1
    foreach x $r {
        lassign [string trim [dict get $x output]] cwd home
        if {$cwd ne [lindex $dirs [dict get $x worker]] || $home ne $cwd} { set ok 0 }
    }
    list [lmap x $r {dict get $x rc}] $ok [expr {$ms >= 550}]
} -result {{0 0 1 0 0 1} 1 1}

test bench-pool.2 {pool: a program that cannot start gives rc -1, not an exception} -body {
    set r [::wovel::pool::run [list [list /nonexistent/wovel_no_such_program]] -workers 1]
    dict get [lindex $r 0] rc
} -result -1

# ---- rerun and arcs -------------------------------------------------------------------------
# A rerun into the same run folder must not simulate a deck whose text and complete results are
# already there: the second call gets a program that cannot run as ngspice, so any deck it tried
# to simulate would fail. A changed deck (another transition) must be simulated again: the same
# program then makes that one fail. Would fail if caching were lost (error) or too eager (no error).
test bench-cache.1 {a rerun finds every deck done and simulates none; a changed deck runs again} -constraints kit -body {
    set dir [file join $::tmp run_cache]
    set jobs [list [job hd $::line line50 {drv snk} 0.2 20 cache_a] [job hdll $::rc1 rc1 {drv snk} 0.2 2 cache_b driver ideal receiver none]]
    set first [::wovel::bench::run_stages $jobs -workers 2 -rundir $dir]
    set again [::wovel::bench::run_stages $jobs -workers 2 -rundir $dir -ngspice /bin/false]
    set rc [catch {::wovel::bench::run_stages [list [job hd $::line line50 {drv snk} 0.05 20 cache_a]] \
        -workers 1 -rundir $dir -ngspice /bin/false} msg]
    list [lmap r $first {dict get $r cached}] [lmap r $again {dict get $r cached}] \
        [expr {[lmap r $first {dict get $r sinks}] eq [lmap r $again {dict get $r sinks}]}] \
        [expr {[dict get [lindex $again 0] cpu_s] > 0}] $rc [string match "*cache_a*ngspice exit code*" $msg]
} -result {{0 0} {1 1} 1 1 1 1}

# The driver side of a deck: a multi-input cell's arc puts the ramp on its pin and ties every other
# input to its rail; the edges are named by the arc's sense. xor2_1 with B=0 follows A, with B=1
# inverts it: a swapped side input or sense would swap the edges (the measurements then fail or
# the delays exchange), and an arc whose side inputs do not cover the cell is refused up front.
test bench-arc.1 {xor2_1 arc A: B=0 positive, B=1 negative; deck lines tie B to its rail} -constraints kit -body {
    set pos [dict create pin A out X sense positive_unate side {B 0}]
    set neg [dict create pin A out X sense negative_unate side {B 1}]
    set dir [file join $::tmp run_arc]
    lassign [::wovel::bench::run_stages [list [job hd $::line line50 {drv snk} 0.2 40 xpos driver xor2_1 arc $pos] \
        [job hd $::line line50 {drv snk} 0.2 40 xneg driver xor2_1 arc $neg]] -workers 2 -rundir $dir] p n
    set dp [file join $dir decks xpos.sp]
    set ch [open $dp]; set t [read $ch]; close $ch
    # Rising input: the positive arc's output rises (the slow pull-up), the negative one's falls.
    list [regexp -line {^Xdrv in 0 0 0 vpwr vpwr drv sky130_fd_sc_hd__xor2_1$} $t] \
        [expr {[dict get $p driver_out rise] > 2 * [dict get $p driver_out fall]}] \
        [expr {[dict get $n driver_out rise] > 2 * [dict get $n driver_out fall]}] \
        [expr {abs([dict get $p driver_out rise] / [dict get $n driver_out rise] - 1) < 0.2}]
} -result {1 1 1 1}

test bench-arc.2 {an arc that leaves an input of the cell untied, or names a pin the cell lacks, is refused} -constraints kit -body {
    set e1 [catch {::wovel::bench::stage_deck [job hd $::line line50 {drv snk} 0.2 4 a1 driver nand3_1 \
        arc {pin A out Y sense negative_unate side {B 1}}] [file join $::tmp arcbad]} m1]
    set e2 [catch {::wovel::bench::stage_deck [job hd $::line line50 {drv snk} 0.2 4 a2 driver nand3_1 \
        arc {pin D out Y sense negative_unate side {B 1 C 1}}] [file join $::tmp arcbad]} m2]
    set e3 [catch {::wovel::bench::stage_deck [job hd $::line line50 {drv snk} 0.2 4 a3 driver nand3_1] [file join $::tmp arcbad]} m3]
    list $e1 [string match "*side inputs {B} must be exactly {B C}*" $m1] $e2 [string match "*has no input D*" $m2] \
        $e3 [string match "*the job must name its arc*" $m3]
} -result {1 1 1 1 1 1}

# Keep the run folders of a failed test for inspection.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::tmp
} else {
    puts "bench: run folders kept in $::tmp"
}

cleanupTests
