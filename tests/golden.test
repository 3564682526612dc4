# The command line end to end against golden reports (tests/golden/*.ok, as OpenSTA's .ok files):
# `wovel reduce` on SPICE and SPEF inputs, with -rdrive and -driver, prints the same formatted
# report. Numbers match to 1e-6 relative (or 1e-9 absolute: errors and passivity values at
# rounding level differ between builds); where the Re(Y) ratio sits at rounding level, the
# frequency of its minimum is arbitrary and is not compared, and where every moment error is at
# rounding level (< 1e-12) neither is the index of the worst one. Also checks the JSON report's keys
# and units and that the written deck keeps the input's name and pins. A changed number, a lost
# sink or a renamed key fails here.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set wovel [file join $root bin wovel]
set out [makeDirectory golden_out]

proc numeric_match {expected actual} {
    set el [split [string trimright $expected \n] \n]
    set al [split [string trimright $actual \n] \n]
    if {[llength $el] != [llength $al]} { return 0 }
    foreach e $el a $al {
        set et [regexp -all -inline {[^\s(),]+} $e]
        set at [regexp -all -inline {[^\s(),]+} $a]
        if {[llength $et] != [llength $at]} { return 0 }
        set noise_ratio 0
        if {[regexp {re_y_ratio (\S+) } $e -> r] && abs($r) < 1e-12} { set noise_ratio 1 }
        set prev ""
        foreach x $et y $at {
            if {$noise_ratio && $prev in {at lambda_min}} { set prev $x; continue }
            # Which moment is worst is arbitrary when every error is at rounding level.
            if {[regexp {^m\d+$} $x] && [string is double -strict $prev] && abs($prev) < 1e-12} { set prev $x; continue }
            set prev $x
            if {[string is double -strict $x] && [string is double -strict $y]} {
                set d [expr {abs($x - $y)}]
                if {$d > 1e-9 && $d > 1e-6 * max(abs($x), abs($y))} { return 0 }
            } elseif {$x ne $y} {
                return 0
            }
        }
    }
    return 1
}
customMatch numeric numeric_match

foreach {name args} {
    asym_tree_sp_order_6            {asym_tree.sp -order 6}
    tree_spef_order_8_rdrive_200    {tree.spef -order 8 -rdrive 200}
    line_sp_order_8                 {line.sp -order 8}
    tree_sp_order_4_driver_s3_A     {tree.sp -order 4 -driver s3_A}
    tree_spef_auto                  {tree.spef}
    line_spef_auto_tol_1e-4         {line.spef -tol 1e-4}
    coupled2_sp_order_8_rdrive_2k   {coupled2.sp -order 8 -rdrive 2k}
    rlc_tree_spef_order_8_rdrive_2k {rlc_tree.spef -order 8 -rdrive 2k}
    rlc_tree_sp_prima_order_12      {rlc_tree.sp -method prima -order 12 -rdrive 2k}
} {
    set f [open [file join $here golden $name.ok]]
    set golden [read $f]
    close $f
    test golden-$name "wovel reduce [join $args]" -match numeric -body {
        set in [file join $cases [lindex $args 0]]
        exec $wovel reduce $in {*}[lrange $args 1 end] -out [file join $out $name.sp]
    } -result $golden
}

test golden-matcher-1 {the matcher sees a changed digit} -body {
    numeric_match "s1 103.821499 x" "s1 103.831499 x"
} -result 0

test golden-matcher-2 {the worst moment's index counts once an error is above rounding level} -body {
    list [numeric_match "s 1.0 3.9e-14 (m3)" "s 1.0 9.1e-16 (m2)"] [numeric_match "s 1.0 3.9e-3 (m3)" "s 1.0 3.9e-3 (m2)"]
} -result {1 0}

test report-worst-moment {the report's worst m_k of a sink is its largest moment error, wherever it sits} -body {
    # Guards the "worst m_k err" column of `wovel reduce`'s report (::wovel::report_text) by its
    # value as well as its index (the golden reports' errors are under the matcher's 1e-9): per
    # sink the largest relative error of m1..mK and its index, the errors given with the largest
    # first, in the middle and last. Fails if a smaller error or another index is printed.
    set sinks {}
    foreach {pin errs} {s1 {3e-3 1e-4 2e-5} s2 {1e-6 4e-3 5e-5} s3 {1e-7 2e-6 6e-4}} {
        lappend sinks [dict create pin $pin elmore {original 1e-10 reduced 1e-10 rel_err 0.0} \
            moments [dict create rel_err $errs] step {delay 1e-10 slew 1e-10}]
    }
    set rep [dict create net n driver d ports {d s1 s2 s3} method prima order 6 q 2 reduced_size 6 \
        claimed_moments 4 rdrive 0 held {} status reduced \
        sizes {input_nodes 10 input_elements 20 output_nodes 6 output_elements 12} \
        order_choice {mode given} basis krylov sinks $sinks passivity {by_construction 1} warnings {}]
    lmap l [lsearch -all -inline -regexp [split [::wovel::report_text $rep] \n] {^s\d }] { list [lindex $l 0] [lindex $l 4] [lindex $l 5] }
} -result {{s1 3.00e-03 (m1)} {s2 4.00e-03 (m2)} {s3 6.00e-04 (m3)}}

test json-1 {JSON report: keys, SI units, K = 2q-1 moments per sink, sizes, order choice} -body {
    exec $wovel reduce [file join $cases tree.spef] -order 8 -out [file join $out j.sp] -report [file join $out j.json]
    set f [open [file join $out j.json]]
    set d [::json::json2dict [read $f]]
    close $f
    set sk [lindex [dict get $d sinks] 2]
    list [lsort [dict keys $d]] [dict get $d net] [dict get $d driver] [dict get $d ports] [dict get $d q] \
        [dict get $d order] [dict get $d claimed_moments] [llength [dict get $sk moments original]] [dict get $sk pin] \
        [format %.4f [expr {[dict get $sk elmore original] * 1e12}]] [lsort [dict keys [dict get $d passivity]]] \
        [dict get $d status] [dict get $d sizes] [dict get $d order_choice mode] [lsort [dict keys [dict get $sk step]]] \
        [dict get $d warning_count]
} -result {{basis claimed_moments driver held method net order order_choice passivity ports q rdrive reduced_size sinks sizes status warning_count warnings} tree drv:Y {drv:Y s1:A s2:A s3:A} 2 8 4 3 s3:A 168.5251 {band_ratio c_min_eig crossings g_sym_min_eig re_y_lambda_min re_y_omega re_y_ratio reciprocity} reduced {input_nodes 253 input_elements 505 output_nodes 8 output_elements 40} given {delay peak slew} 0}

test deck-1 {the written deck keeps the subckt name and the pins in order (SPEF pins: ':' -> '_')} -body {
    set n [::wovel::read_net [file join $out j.sp] -allow_negative 1]
    list [dict get $n name] [dict get $n pins]
} -result {tree {drv_Y s1_A s2_A s3_A}}

test deck-2 {values are printed with 17 significant digits} -body {
    set f [open [file join $out j.sp]]
    set text [read $f]
    close $f
    regexp -line {^R1 \S+ \S+ (\S+)$} $text -> v
    expr {[string length [string map {- "" . "" e "" + ""} [regsub {e.*$} $v ""]]] >= 15}
} -result 1

cleanupTests
