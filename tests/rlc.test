# rlc.test -- the MNA and reduction claims of issue 6 on RLC nets (README, "RLC nets": MNA in
# PRIMA form, the split congruence SCT, writing a reduced model as SPICE):
#   1. the MNA of every RLC case has G + G^T >= 0 and C >= 0, and its port admittance equals
#      ngspice AC of the same SPICE file at 0.1, 1 and 10 GHz to 1e-9 (ngspice parses the file
#      itself; it shares nothing with Wovel's reader or kernel);
#   2. SCT matches m0..m(2q-1) and PRIMA m0..m(q-1) at every non-held pin of the written and
#      re-read deck, q = 1, 2, 3;
#   3. on RC nets -method sct and -method prima write the same deck;
#   4. SCT keeps the block structure (C = blockdiag(Q, H), G = [[N, E], [-E^T, 0]]), both
#      structural eigenvalues >= 0 and a reciprocal deck; PRIMA's reciprocity is measured (the
#      largest of three frequencies);
#   5. each passivity number moves with the fault it is meant for: a one-sided change of E moves
#      the Re(Z) sweep (coupled buses) or only lambda_min(G + G^T) (rlc_tree); the symmetric,
#      un-negated KVL form moves only lambda_min(C);
#   6. ngspice reads every written RLC deck without a warning and finds its DC operating point
#      at the original's DC values; the written decks are smaller than the inputs;
#   7. the planted fault "split without the augmentation" (tests/patches/sct_no_augmentation.patch,
#      applied to a scratch copy of the project) is stopped as a singular G, nothing written,
#      while the unpatched product writes the same reductions; and -method through the command
#      line.
# A wrong stamp or sign in the MNA, a lost mutual inductance, a reduction that stops matching
# its claimed moments, a broken block structure, a deck ngspice refuses or a fault that gets
# through fails here, naming the net, the order and the number past its limit.
# Every ngspice run has its own folder with a .spiceinit (num_threads=1); the runs of one kind
# go in parallel through ::wovel::pool. Nothing here depends on time.
package require tcltest
namespace import ::tcltest::*
package require wovel
package require wovelkern
source [file join [file dirname [file normalize [info script]]] needs.tcl]
::needs::gate ngspice {ngspice}

set here [file dirname [file normalize [info script]]]
source [file join $here patched.tcl]
set cases [file join $here cases]
set wovel [file join [file dirname $here] bin wovel]
set work [makeDirectory rlc_run]
set rlcnets {coupled2 coupled3 rlc_tree}
set freqs {1e8 1e9 1e10}
set pi [expr {acos(-1)}]

# --- helpers ---------------------------------------------------------------------------------

proc maxabs {m} {
    set x 0.0
    foreach row $m { foreach v $row { set x [expr {max($x, abs($v))}] } }
    return $x
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc spiceinit {dir} {
    file mkdir $dir
    write_text [file join $dir .spiceinit] "set num_threads=1\n"
    return $dir
}

# Runs ngspice -b on every deck (absolute paths) in parallel, each worker in its own folder with
# a .spiceinit; returns the outputs in order. A failed run is an error quoting its output.
proc run_decks {decks tag} {
    set dirs {}
    for {set k 0} {$k < max(1, min(4, [llength $decks]))} {incr k} {
        lappend dirs [spiceinit [file join $::work ${tag}_w$k]]
    }
    set res [::wovel::pool::run [lmap d $decks {list ngspice -b $d}] -workers [llength $dirs] -dirs $dirs]
    set out {}
    foreach d $decks r $res {
        if {[dict get $r rc] != 0} { error "ngspice failed on $d:\n[dict get $r output]" }
        lappend out [dict get $r output]
    }
    return $out
}

# An ngspice deck giving the voltage-driven Y of SUBCKT (in SPFILE, NPINS pins) column by
# column: one instance per column j, a 0 V source on every pin, AC 1 on pin j, AC 0 on the
# others; wrdata of every source current at each frequency into PREFIX<k>.txt.
proc y_deck {spfile subckt npins freqs prefix} {
    set d "* Wovel rlc.test: port admittance of $subckt by columns (one instance per column)\n"
    append d ".include [file normalize $spfile]\n"
    set vecs {}
    for {set j 1} {$j <= $npins} {incr j} {
        set nodes {}
        for {set i 1} {$i <= $npins} {incr i} {
            lappend nodes p${j}_$i
            append d "V${j}_$i p${j}_$i 0 DC 0 AC [expr {$i == $j ? 1 : 0}]\n"
            lappend vecs i(V${j}_$i)
        }
        append d "X$j [join $nodes] $subckt\n"
    }
    append d ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    set k 0
    foreach f $freqs {
        append d "ac lin 1 $f $f\nwrdata $prefix[incr k].txt [join $vecs]\n"
    }
    append d ".endc\n.end\n"
    return $d
}

# Reads back what y_deck wrote: per frequency {f Re Im}, Re and Im as row lists, Y[i][j] the
# current INTO the net at pin i for 1 V at pin j: ngspice's i(V) flows from the source's +
# node through the source, so the current into the net is -i(V).
proc y_read {prefix nfreq npins} {
    set out {}
    for {set k 1} {$k <= $nfreq} {incr k} {
        set lines [split [string trim [read_text $prefix$k.txt]] \n]
        set row [lindex $lines 1]
        set vals [lrange $row 1 end]
        if {[llength $vals] != 2 * $npins * $npins} { error "$prefix$k.txt: [llength $vals] values, expected [expr {2 * $npins * $npins}]" }
        set re [lrepeat $npins [lrepeat $npins 0.0]]
        set im $re
        set n 0
        for {set j 0} {$j < $npins} {incr j} {
            for {set i 0} {$i < $npins} {incr i} {
                lset re $i $j [expr {-[lindex $vals $n]}]
                lset im $i $j [expr {-[lindex $vals [expr {$n + 1}]]}]
                incr n 2
            }
        }
        lappend out [list [lindex $row 0] $re $im]
    }
    return $out
}

# max |Y_a - Y_b| / max |Y_a| over all entries, Y as {Re Im}.
proc y_rel_diff {a b} {
    lassign $a ar ai
    lassign $b br bi
    set big 0.0
    set diff 0.0
    foreach x [concat {*}$ar] y [concat {*}$ai] u [concat {*}$br] v [concat {*}$bi] {
        set big [expr {max($big, hypot($x, $y))}]
        set diff [expr {max($diff, hypot($x - $u, $y - $v))}]
    }
    return [expr {$diff / $big}]
}

# A SPICE copy of a net from the reader's element list (for the SPEF case, which ngspice cannot
# read): pins and nodes as SPICE names, elements named by kind and position.
proc spice_copy {net path} {
    set n [lmap p [dict get $net pins] {::wovel::spice_pin_name $p}]
    set lines [list "* Wovel rlc.test: SPICE copy of [file tail [dict get $net file]]" ".subckt [dict get $net name] [join $n]"]
    set count [dict create R 0 C 0 L 0 K 0]
    foreach e [::wovel::net_elements $net] {
        set kind [lindex $e 0]
        dict incr count $kind
        if {$kind eq "K"} {
            lassign $e kind a b k
            lappend lines [format "K%d L%d L%d %.17g" [dict get $count K] [expr {$a + 1}] [expr {$b + 1}] $k]
        } else {
            lassign $e kind a b v
            lappend lines [format "%s%d %s %s %.17g" $kind [dict get $count $kind] [::wovel::spice_pin_name $a] [::wovel::spice_pin_name $b] $v]
        }
    }
    lappend lines ".ends"
    write_text $path "[join $lines \n]\n"
}

# {min max} eigenvalue of a symmetric matrix M: realised as a network whose C is M (stamp
# inversion), read through mna_check (as kernel.test's minEig).
proc sym_eig_range {M} {
    set r [llength $M]
    set cl {}
    set rl {}
    for {set i 0} {$i < $r} {incr i} {
        set sum 0.0
        for {set j 0} {$j < $r} {incr j} {
            set v [lindex $M $i $j]
            set sum [expr {$sum + $v}]
            if {$j > $i && $v != 0.0} { lappend cl [list $i $j [expr {-$v}]] }
        }
        if {$sum != 0.0} { lappend cl [list $i -1 $sum] }
        lappend rl [list $i -1 1.0]
    }
    set d [::wovelkern::mna_check $r $rl $cl {}]
    list [dict get $d c_min_eig] [dict get $d c_max_eig]
}

# lambda_min >= -tol * max |lambda| for {min max}.
proc psd {range tol} {
    lassign $range lo hi
    expr {$lo >= -$tol * max(abs($lo), abs($hi))}
}

proc sym_part {G} {
    set n [llength $G]
    set S $G
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { lset S $i $j [expr {[lindex $G $i $j] + [lindex $G $j $i]}] }
    }
    return $S
}

proc zeros {a b} { lrepeat $a [lrepeat $b 0.0] }

# B = [I_m; 0] with N rows.
proc port_b {N m} {
    set b {}
    for {set i 0} {$i < $N} {incr i} {
        set row {}
        for {set j 0} {$j < $m} {incr j} { lappend row [expr {$i == $j ? 1.0 : 0.0}] }
        lappend b $row
    }
    return $b
}

# descriptor_passivity of (G, C) with B = L = [I_m; 0], D = 0, the ports terminated by G_TERM
# siemens (G + g B B^T). Terminated because descriptor_passivity evaluates Z at omega = 0, where
# the Z of a net with no DC path to ground (all three RLC nets) has a pole: unterminated it stops
# with "G + jwC is singular at omega 0". A termination keeps a passive model passive (Z_t =
# (Y + g I)^-1) and moves a non-passive one by at most g.
set g_term 1e-6
proc dpass {G C m} {
    for {set i 0} {$i < $m} {incr i} { lset G $i $i [expr {[lindex $G $i $i] + $::g_term}] }
    set B [port_b [llength $G] $m]
    ::wovelkern::descriptor_passivity $G $C $B $B [zeros $m $m]
}

# Per order k, the worst |orig - back| over the non-held pins, relative to the largest |orig m_k|
# there. ORIG and BACK: per pin lists m0..; compares m0..m(K-1).
proc moment_errors {orig back held K} {
    set out {}
    for {set k 0} {$k < $K} {incr k} {
        set scale 0.0
        set worst 0.0
        for {set p 0} {$p < [llength $orig]} {incr p} {
            if {$p in $held} continue
            set scale [expr {max($scale, abs([lindex $orig $p $k]))}]
        }
        for {set p 0} {$p < [llength $orig]} {incr p} {
            if {$p in $held} continue
            set worst [expr {max($worst, abs([lindex $orig $p $k] - [lindex $back $p $k]))}]
        }
        lappend out [expr {$worst / $scale}]
    }
    return $out
}

proc worst {list} { tcl::mathfunc::max 0.0 {*}$list }

# The nets, read once.
foreach n $rlcnets { set net($n) [::wovel::read_net [file join $cases $n.sp]] }

# --- 1. MNA of every RLC case, and its Y against ngspice AC ----------------------------------
# SPICE copies: coupled2, coupled3, rlc_tree as they are; tests/cases/rlc/coupled.sp without its
# VCCS line (a controlled source is not passive and its control node 'ctl' has no element, so
# neither the claim nor Y applies to it: see rlc-1.vccs); induc.spef written as SPICE from the
# reader's elements. A K-less copy of coupled2 shows that the comparison sees the mutual
# inductance.
set bus_full [file join $cases rlc coupled.sp]
set bus_passive [write_text [file join $work bus_passive.sp] \
    [join [lsearch -all -inline -not -regexp [split [read_text $bus_full] \n] {^G1 }] \n]]
set induc_copy [file join $work induc_copy.sp]
spice_copy [::wovel::read_net [file join $cases rlc induc.spef]] $induc_copy
set noK [write_text [file join $work coupled2_noK.sp] \
    [join [lsearch -all -inline -not -regexp [split [read_text [file join $cases coupled2.sp]] \n] {^K}] \n]]

set ycases [list coupled2 [file join $cases coupled2.sp] coupled3 [file join $cases coupled3.sp] \
    rlc_tree [file join $cases rlc_tree.sp] bus [file join $work bus_passive.sp] induc $induc_copy coupled2_noK $noK]
set ydecks {}
foreach {label file} $ycases {
    set h [::wovel::read_net $file]
    set npins($label) [llength [dict get $h pins]]
    set ydir [file join $work y_$label]
    file mkdir $ydir
    lappend ydecks [write_text [file join $ydir y.sp] [y_deck $file [dict get $h name] $npins($label) $freqs [file join $ydir y]]]
    set handle($label) $h
}
if {[testConstraint ngspice]} {
    run_decks $ydecks yrun
    foreach {label file} $ycases {
        set ngy($label) [y_read [file join $work y_$label y] [llength $freqs] $npins($label)]
    }
}

foreach {label file} [lrange $ycases 0 end-2] {
    test rlc-1.mna.$label "MNA of $label: lambda_min(G + G^T) and lambda_min(C) >= -1e-14 max|lambda|" -body {
        set c [::wovelkern::mna_check [dict get $handle($label) handle]]
        list [psd [list [dict get $c g_sym_min_eig] [dict get $c g_sym_max_eig]] 1e-14] \
            [psd [list [dict get $c c_min_eig] [dict get $c c_max_eig]] 1e-14] [dict get $c c_asym] \
            [expr {[dict get $handle($label) nind] > 0}]
    } -result {1 1 0.0 1}

    test rlc-1.ac.$label "MNA port admittance of $label against ngspice AC at $freqs Hz, 1e-9 relative" -constraints ngspice -body {
        set bad {}
        foreach r $ngy($label) {
            lassign $r f re im
            set e [y_rel_diff [list $re $im] [::wovelkern::port_admittance [dict get $handle($label) handle] [expr {2 * $pi * $f}]]]
            if {!($e <= 1e-9)} { lappend bad "f $f: [format %.3e $e]" }
        }
        set bad
    } -result {}
}

test rlc-1.ac.mutual {the comparison sees the mutual inductance: coupled2 without its K lines differs by > 1e-3} -constraints ngspice -body {
    set out {}
    foreach r $ngy(coupled2_noK) {
        lassign $r f re im
        lappend out [expr {[y_rel_diff [list $re $im] [::wovelkern::port_admittance [dict get $handle(coupled2) handle] [expr {2 * $pi * $f}]]] > 1e-3}]
    }
    lindex $out end
} -result 1

test rlc-1.vccs {coupled.sp with its VCCS: G + G^T indefinite (an active element); Y undefined (control node without elements) is an error, not NaN} -body {
    set h [::wovel::read_net $bus_full]
    set c [::wovelkern::mna_check [dict get $h handle]]
    catch {::wovelkern::port_admittance [dict get $h handle] 1e9} msg opts
    list [expr {[dict get $c g_sym_min_eig] < -1e-6 * [dict get $c g_sym_max_eig]}] [dict get $opts -errorcode]
} -result {1 {WOVELKERN SINGULAR}}

# --- 2. moments matched by the written and re-read deck ---------------------------------------
# The SCT model of rlc_tree at q = 3 has directions with almost no capacitance (R-L mid nodes
# carry none), hence poles near 1e24..1e25 rad/s; the report's passivity sweep once evaluated Y
# there and stopped with "interior block G + jwC is singular". The sweep is now bounded to the
# physical band (rlc-2.band); every case goes through reduce_and_write and its report.
set report_defect {}

# The written deck, read back: {red back}. Through reduce_and_write unless listed above.
proc write_reread {n method q rd path} {
    set nt $::net($n)
    set order [expr {$q * [llength [dict get $nt pins]]}]
    if {"$n-$method-$q-$rd" ni $::report_defect} {
        set done [::wovel::reduce_and_write $nt -order $order -rdrive $rd -method $method -out $path]
        if {[dict get $done report status] ne "reduced"} { error "$n $method q $q: status [dict get $done report status]" }
        return [list [dict get $done red] [dict get $done back]]
    }
    set red [::wovel::reduce_net $nt -order $order -rdrive $rd -method $method]
    write_text $path [lindex [::wovel::reduced_spice_text $nt $red] 0]
    return [list $red [::wovel::read_net $path -allow_negative 1 -driver [dict get $nt driver]]]
}

foreach n $rlcnets {
    foreach method {sct prima} {
        foreach q {1 2 3} {
            foreach rd {0 2000} {
                set claim [expr {$method eq "sct" ? 2 * $q : $q}]
                test rlc-2.$n.$method.q$q.rd$rd "$n $method q = $q rdrive $rd: m0..m[expr {$claim - 1}] at every non-held pin of the re-read deck within 1e-6" -body {
                    lassign [write_reread $n $method $q $rd [file join $work m_${n}_${method}_${q}_$rd.sp]] red back
                    set held [dict get $red held]
                    set hold [expr {[llength $held] ? [list -hold $held] : {}}]
                    set got [::wovelkern::moments [dict get $back handle] $rd [expr {$claim - 1}] {*}$hold]
                    set errs [moment_errors [dict get $red moments] $got $held $claim]
                    ::wovel::free_net $back
                    list [dict get $red claimed] [expr {[worst $errs] <= 1e-6 ? "ok" : [lmap e $errs {format %.2e $e}]}]
                } -result [list $claim ok]
            }
        }
    }
}

# Guards the passivity sweep's physical band: SCT rlc_tree at q = 3 has poles near 1e24 rad/s
# from nearly capacitance-free directions; a sweep that evaluates Y there stops with a singular
# interior block (nothing written), one that skips the band's check would miss a real failure.
test rlc-2.band {SCT rlc_tree q = 3: the written deck's report holds passivity numbers of its physical band} -body {
    set path [file join $work band.sp]
    set band [::wovel::reduce_and_write $net(rlc_tree) -order 12 -method sct -out $path]
    set p [dict get $band report passivity]
    ::wovel::free_net [dict get $band back]
    list [expr {[dict get $p re_y_ratio] >= -1e-9}] [dict get $p crossings] [expr {[dict get $p re_y_omega] < 1e20}] [file exists $path]
} -result {1 0 1 1}

# --- 3. RC nets: -method sct and -method prima write the same deck ----------------------------
foreach n {ladder mesh tree} {
    test rlc-3.$n "$n (RC): -method sct and -method prima give the same G, C and deck" -body {
        set nt [::wovel::read_net [file join $cases $n.sp]]
        set a [::wovel::reduce_and_write $nt -order 8 -method sct -out [file join $work rc_${n}_sct.sp]]
        set b [::wovel::reduce_and_write $nt -order 8 -method prima -out [file join $work rc_${n}_prima.sp]]
        set ra [dict get $a red]
        set rb [dict get $b red]
        set dG 0.0
        set dC 0.0
        foreach x [concat {*}[dict get $ra G]] y [concat {*}[dict get $rb G]] { set dG [expr {max($dG, abs($x - $y))}] }
        foreach x [concat {*}[dict get $ra C]] y [concat {*}[dict get $rb C]] { set dC [expr {max($dC, abs($x - $y))}] }
        # The deck's element lines (comments name the method).
        set ea [lsearch -all -inline -not -glob [split [read_text [file join $work rc_${n}_sct.sp]] \n] {\**}]
        set eb [lsearch -all -inline -not -glob [split [read_text [file join $work rc_${n}_prima.sp]] \n] {\**}]
        list [dict get $ra method] [dict get $rb method] [expr {[dict get $ra size] == [dict get $rb size]}] \
            [expr {$dG <= 1e-12 * [maxabs [dict get $ra G]]}] [expr {$dC <= 1e-12 * [maxabs [dict get $ra C]]}] \
            [expr {$ea eq $eb}] [llength [dict get $ra inductors]] [llength [dict get $rb vccs]]
    } -result {sct prima 1 1 1 1 0 0}
}

# --- 4. SCT structure and reciprocity -------------------------------------------------------
# Ghat/Chat as the kernel returns them, before realization: node_states r, then current states.
proc sct_structure {red} {
    set G [dict get $red ghat]
    set C [dict get $red chat]
    set r [dict get $red node_states]
    set N [llength $G]
    set offC 0.0
    set brG 0.0
    set skew 0.0
    set E 0.0
    for {set i 0} {$i < $N} {incr i} {
        for {set j 0} {$j < $N} {incr j} {
            if {($i < $r) != ($j < $r)} { set offC [expr {max($offC, abs([lindex $C $i $j]))}] }
            if {$i >= $r && $j >= $r} { set brG [expr {max($brG, abs([lindex $G $i $j]))}] }
            if {$i >= $r && $j < $r} {
                set skew [expr {max($skew, abs([lindex $G $i $j] + [lindex $G $j $i]))}]
                set E [expr {max($E, abs([lindex $G $j $i]))}]
            }
        }
    }
    list [expr {$N > $r && $E > 0}] $offC $brG $skew [psd [sym_eig_range [sym_part $G]] 1e-12] [psd [sym_eig_range $C] 1e-12]
}

foreach n $rlcnets {
    foreach q {1 2 3} {
        test rlc-4.$n.q$q "SCT $n q = $q: C = blockdiag(Q, H), G = \[\[N, E\], \[-E^T, 0\]\] exactly, both structural eigenvalues >= -1e-12 max" -body {
            sct_structure [::wovelkern::reduce [dict get $net($n) handle] -q $q -method sct]
        } -result {1 0.0 0.0 0.0 1 1}
    }
}

# Reciprocity of the written deck (report: max |Y - Y^T| / max |Y| at three frequencies): SCT
# below 1e-12; PRIMA's is measured and printed (plain PRIMA on an RLC net is not reciprocal).
# The reported figure is the largest of the three frequencies' (0.1, 1 and 10 over the largest
# Elmore delay), found here from the written deck's admittance: a report of a smaller one fails.
proc transpose_y {y} {
    lmap m $y {
        set n [llength $m]
        set t {}
        for {set j 0} {$j < $n} {incr j} { lappend t [lmap row $m {lindex $row $j}] }
        set t
    }
}
foreach n $rlcnets {
    foreach rd {0 2000} {
        test rlc-4.recip.$n.rd$rd "written SCT deck of $n (order 8, rdrive $rd) is reciprocal to 1e-12; PRIMA's measured, the largest of three frequencies" -body {
            set s [dict get [::wovel::reduce_and_write $net($n) -order 8 -rdrive $rd -method sct -out [file join $work r_${n}_sct.sp]] report]
            set dp [::wovel::reduce_and_write $net($n) -order 8 -rdrive $rd -method prima -out [file join $work r_${n}_prima.sp]]
            set p [dict get $dp report]
            set tmax [tcl::mathfunc::max {*}[lmap sk [dict get $p sinks] {expr {abs([dict get $sk elmore original])}}]]
            set each [lmap f {0.1 1.0 10.0} {
                set y [::wovelkern::port_admittance [dict get $dp back handle] [expr {$f / $tmax}]]
                y_rel_diff $y [transpose_y $y]
            }]
            ::wovel::free_net [dict get $dp back]
            set top [tcl::mathfunc::max {*}$each]
            puts [format "    reciprocity %-8s rdrive %4d: sct %.2e  prima %.2e (at the three frequencies %s)" $n $rd \
                [dict get $s passivity reciprocity] [dict get $p passivity reciprocity] [lmap e $each {format %.2e $e}]]
            list [expr {[dict get $s passivity reciprocity] < 1e-12}] [string is double -strict [dict get $p passivity reciprocity]] \
                [expr {abs([dict get $p passivity reciprocity] - $top) <= 1e-9 * $top}]
        } -result {1 1 1}
    }
}

test rlc-4.recip-residual {the reciprocity residual: the largest asymmetry over the largest entry, in any port order} -body {
    # Guards ::wovel::reciprocity_residual on a 3-port admittance with unequal asymmetries (0.5
    # between ports 1 and 2, 0.1 between 2 and 3, 0 between 1 and 3) and entries (the largest
    # |Y| 5.001), the ports in two orders: 0.5 / 5.001. Fails if a smaller asymmetry or entry is
    # taken (the diagonal's 0 asymmetry, the smallest entry).
    set out {}
    foreach perm {{0 1 2} {2 0 1}} {
        set re {{2.0 1.0 0.5} {1.3 5.0 0.2} {0.5 0.1 3.0}}
        set im {{0.0 0.4 0.0} {0.0 -0.1 0.0} {0.0 0.0 0.2}}
        set y [lmap m [list $re $im] { lmap i $perm { set row [lindex $m $i]; lmap j $perm {lindex $row $j} } }]
        lappend out [format %.6f [::wovel::reciprocity_residual $y]]
    }
    set out
} -result {0.099980 0.099980}

# --- 5. each number moves --------------------------------------------------------------------
# (Ghat, Chat) of SCT with B = L = [I_m; 0] (ports terminated, see dpass). Faults:
#   one-sided: the largest |E| entry G[i, r+j] times 1.1, the -E^T entry G[r+j, i] left alone;
#   symmetric KVL: bottom-left +E^T and C = blockdiag(Q, -H). That is the same system with its
#     KVL rows negated back: the same transfer function, so only lambda_min(C) can see it.
proc one_sided {G r} {
    set best 0.0
    set at {}
    for {set i 0} {$i < $r} {incr i} {
        for {set j $r} {$j < [llength $G]} {incr j} {
            if {abs([lindex $G $i $j]) > $best} { set best [expr {abs([lindex $G $i $j])}]; set at [list $i $j] }
        }
    }
    lset G {*}$at [expr {1.1 * [lindex $G {*}$at]}]
    return $G
}

proc symmetric_kvl {G C r} {
    set N [llength $G]
    for {set i $r} {$i < $N} {incr i} {
        for {set j 0} {$j < $r} {incr j} { lset G $i $j [lindex $G $j $i] }
        for {set j $r} {$j < $N} {incr j} { lset C $i $j [expr {-[lindex $C $i $j]}] }
    }
    return [list $G $C]
}

proc passive {p} { expr {[dict get $p re_y_ratio] >= -1e-9 && [dict get $p crossings] == 0} }

# The SCT model's {Ghat Chat node_states ports}, reduced once (inside the first test that needs it,
# so that a kernel error fails tests rather than ending the file).
proc sct_model {n q} {
    variable sct_cache
    if {![info exists sct_cache($n,$q)]} {
        set red [::wovelkern::reduce [dict get $::net($n) handle] -q $q -method sct]
        set sct_cache($n,$q) [list [dict get $red ghat] [dict get $red chat] [dict get $red node_states] [dict get $red ports]]
    }
    return $sct_cache($n,$q)
}

foreach n $rlcnets {
    foreach q {1 2 3} {
        test rlc-5.$n.q$q.unchanged "SCT $n q = $q unchanged: Re(Z) ratio >= -1e-9, no crossing, both structural eigenvalues >= -1e-12 max" -body {
            lassign [sct_model $n $q] G C r m
            set p [dpass $G $C $m]
            list [passive $p] [expr {[dict get $p g_sym_min_eig] >= -1e-12 * [maxabs [sym_part $G]]}] \
                [expr {[dict get $p c_min_eig] >= -1e-12 * [maxabs $C]}]
        } -result {1 1 1}

        # On the buses the sweep sees it at every q (ratio -6e-4 .. -0.8, 1..3 crossings
        # measured). On rlc_tree at q = 1 the current block is one state whose E column has one
        # entry: scaling it on one side only rescales that state (L / 1.1), Y is unchanged and
        # only lambda_min(G + G^T) moves; at q = 2 the largest entry is as invisible.
        set sweep [expr {$n eq "rlc_tree" ? ($q == 3 ? "any" : "blind") : "caught"}]
        test rlc-5.$n.q$q.one_sided "SCT $n q = $q, one E entry scaled on one side: lambda_min(G + G^T) < 0; the sweep: $sweep" -body {
            lassign [sct_model $n $q] G C r m
            set p [dpass [one_sided $G $r] $C $m]
            set seen [expr {[dict get $p re_y_ratio] < -1e-9 || [dict get $p crossings] >= 1}]
            list [expr {[dict get $p g_sym_min_eig] < -1e-6 * [maxabs [sym_part $G]]}] \
                [switch $sweep { caught { set seen } blind { expr {!$seen} } any { expr 1 } }]
        } -result {1 1}

        test rlc-5.$n.q$q.symmetric_kvl "SCT $n q = $q, symmetric un-negated KVL form: c_min_eig < 0 while the sweep sees nothing" -body {
            lassign [sct_model $n $q] G C r m
            lassign [symmetric_kvl $G $C $r] Gs Cs
            set p [dpass $Gs $Cs $m]
            list [expr {[dict get $p c_min_eig] < -1e-6 * [maxabs $C]}] [passive $p]
        } -result {1 1}
    }
}

# --- 6. written RLC decks in ngspice; sizes ---------------------------------------------------
# -order 8 -rdrive 2k, both realizations: SCT (R, C, L to ground), PRIMA (R, C, G). An .op deck
# ties the driver through 2k to a 1 V source and every quiet (held) pin through 1k to ground;
# ngspice must print no warning and find the original's DC voltage (its m0) at every pin.
set opdecks {}
foreach n $rlcnets {
    foreach method {sct prima} {
        set path [file join $work w_${n}_$method.sp]
        if {[catch {::wovel::reduce_and_write $net($n) -order 8 -rdrive 2000 -method $method -out $path} done($n,$method)]} {
            set failed6($n,$method) $done($n,$method)
            continue
        }
        set pins [dict get $net($n) pins]
        set d "* Wovel rlc.test: DC operating point of the written $method deck of $n\n.include $path\n"
        append d "Vdrv src 0 DC 1\nRdrv src [dict get $net($n) driver] 2k\n"
        foreach h [dict get $done($n,$method) red held] { append d "Rq$h [lindex $pins $h] 0 1k\n" }
        append d "X1 [join $pins] $n\n.control\nset numdgt=15\nop\nprint all\n.endc\n.end\n"
        lappend opdecks [write_text [file join $work op_${n}_$method.sp] $d]
    }
}
set opout [expr {[testConstraint ngspice] ? [run_decks $opdecks oprun] : {}}]

set k 0
foreach n $rlcnets {
    foreach method {sct prima} {
        if {[info exists failed6($n,$method)]} {
            test rlc-6.$n.$method "written $method deck of $n (-order 8 -rdrive 2k)" -body { error $failed6($n,$method) } -result {}
            continue
        }
        set out [lindex $opout $k]
        incr k
        test rlc-6.$n.$method "written $method deck of $n: SPICE elements as claimed, ngspice .op without warnings at the original's DC, read back by Wovel" -constraints ngspice -body {
            set text [read_text [file join $work w_${n}_$method.sp]]
            set nL [regexp -all -line {^L\d+ \S+ 0 \S+$} $text]
            set nG [regexp -all -line {^G\d+ } $text]
            set nK [regexp -all -line {^K} $text]
            set kinds [expr {$method eq "sct" ? ($nL > 0 && $nG == 0) : ($nL == 0 && $nG > 0)}]
            set bad {}
            foreach p [dict get $net($n) pins] m [dict get $done($n,$method) red moments] {
                if {![regexp -line "^[string tolower $p] = (\\S+)$" $out -> v]} { lappend bad "$p: no value"; continue }
                if {abs($v - [lindex $m 0]) > 1e-6} { lappend bad "$p: $v, m0 [lindex $m 0]" }
            }
            set back [dict get $done($n,$method) back]
            list $kinds $nK [regexp -nocase {warning} $out] $bad [dict get $back pins] [dict get $back nind] [dict get $back nvccs] \
                [expr {$method eq "sct" ? $nL == [dict get $back nind] : $nG == [dict get $back nvccs]}]
        } -result [list 1 0 0 {} [dict get $net($n) pins] {*}[expr {$method eq "sct" ? "[llength [dict get $done($n,$method) red inductors]] 0" : "0 [llength [dict get $done($n,$method) red vccs]]"}] 1]

        test rlc-6.$n.$method.sizes "written $method deck of $n (-order 8 -rdrive 2k): fewer nodes and fewer elements than the input" -body {
            set sz [dict get $done($n,$method) report sizes]
            puts [format "    sizes %-8s %-5s input %d nodes %d elements, written %d nodes %d elements" $n $method \
                [dict get $sz input_nodes] [dict get $sz input_elements] [dict get $sz output_nodes] [dict get $sz output_elements]]
            list [dict get $done($n,$method) report status] [expr {[dict get $sz output_nodes] < [dict get $sz input_nodes]}] \
                [expr {[dict get $sz output_elements] < [dict get $sz input_elements]}]
        } -result {reduced 1 1}
    }
}

# --- 6b. a quiet line's reported peak noise against ngspice on the written deck ------------------
# Guards the report's `peak` (README, "Order, kept nets, the model"): coupled2's quiet far end
# s2_A under an ideal step and behind 2 kohm, q = 1..4 (decks smaller than the net), against
# the max |v| ngspice finds on the written deck itself (its own deck: a 0.01 ps step, the quiet
# line's driver held at 0 V, sinks open, time step 0.01 ps over 1 ns; the extremes come within
# 0.1 ns). Within 2 %: measured within 1e-3; a factor of 2, the signed maximum for the largest
# |v| (q = 1: 0.51 against 0.65 of the step; q = 3: 0.63 against 0.69) or a peak taken from
# another sink fails. Then the range the README states for q = 1..20, from the report alone.
proc quiet_peak_deck {deck subckt pins driver held sink rdrive path} {
    set d "* max |v| at a quiet sink of a step (independent of the report)\n.include [file normalize $deck]\n"
    set src [expr {$rdrive > 0 ? "src" : $driver}]
    append d "Vsrc $src 0 PWL(0 0 1e-14 1)\n"
    if {$rdrive > 0} { append d "Rdrv src $driver $rdrive\n" }
    set i 0
    foreach h $held { append d "Vheld[incr i] $h 0 0\n" }
    append d "Xnet [join $pins] $subckt\n.tran 1e-14 1e-9 0 1e-14\n"
    append d ".control\nset numdgt=12\nrun\nmeas tran vmax MAX v($sink)\nmeas tran vmin MIN v($sink)\nprint vmax vmin\n.endc\n.end\n"
    write_text $path $d
    return $path
}
proc quiet_peak_of {out deck} {
    if {![regexp -line {^vmax\s*=\s*(\S+)} $out -> hi] || ![regexp -line {^vmin\s*=\s*(\S+)} $out -> lo]} {
        error "$deck: no vmax/vmin in ngspice output"
    }
    return [expr {max(abs($hi), abs($lo))}]
}

foreach rd {0 2000} {
    test rlc-peak-ngspice-$rd "coupled2 s2_A peak noise, rdrive $rd, q = 1..4: the report against ngspice on the written deck" -constraints ngspice -body {
        set c2 [::wovel::read_net [file join $cases coupled2.sp]]
        set bad {}
        set decks {}
        set peaks {}
        foreach q {1 2 3 4} {
            set deck [file join $work peak_${q}_$rd.sp]
            set wr [::wovel::reduce_and_write $c2 -order [expr {4 * $q}] -rdrive $rd -out $deck]
            set rep [dict get $wr report]
            ::wovel::free_net [dict get $wr back]
            if {[dict get $rep status] ne "reduced"} { lappend bad "q $q [dict get $rep status]"; continue }
            foreach sk [dict get $rep sinks] { if {[dict get $sk pin] eq "s2_A"} { dict set peaks $q [dict get $sk step peak] } }
            lappend decks [quiet_peak_deck $deck [dict get $c2 name] [dict get $c2 pins] drv_Y [dict get $rep held] \
                s2_A $rd [file join $work peak_${q}_${rd}_ngspice.sp]]
        }
        foreach q [dict keys $peaks] deck $decks out [run_decks $decks peak$rd] {
            set ref [quiet_peak_of $out $deck]
            set peak [dict get $peaks $q]
            if {abs($peak - $ref) > 0.02 * $ref} { lappend bad [format "q %d: report %.4f ngspice %.4f" $q $peak $ref] }
        }
        ::wovel::free_net $c2
        set bad
    } -result {}
}

test rlc-peak-range {coupled2 s2_A peak for q = 1..20: 0.6-0.95 of the step under an ideal step, 0.015-0.035 behind 2 kohm (README)} -body {
    set c2 [::wovel::read_net [file join $cases coupled2.sp]]
    set out {}
    foreach rd {0 2000} lo {0.6 0.015} hi {0.95 0.035} {
        set peaks {}
        for {set q 1} {$q <= 20} {incr q} {
            set r [::wovel::reduce_net $c2 -order [expr {4 * $q}] -rdrive $rd]
            lappend peaks [lindex [dict get $r peak] [lsearch -exact [dict get $c2 pins] s2_A]]
        }
        set mn [tcl::mathfunc::min {*}$peaks]
        set mx [tcl::mathfunc::max {*}$peaks]
        lappend out $rd [expr {$mn >= $lo && $mx <= $hi}]
        puts [format "    coupled2 s2_A peak, rdrive %s, q = 1..20: %.4f - %.4f of the step" $rd $mn $mx]
    }
    ::wovel::free_net $c2
    set out
} -result {0 1 2000 1}

# --- 7. planted fault: the split without the augmentation at s0 = 0 ---------------------------
# tests/patches/sct_no_augmentation.patch, built in a scratch copy: SCT builds V_v without the
# columns E V_i and gives no direction the null fix. On coupled2 and coupled3, q = 1..3, rdrive
# 0, 200, 2k and 20k ohm, the driven reduced G of every such model is singular, with or without a
# driver resistance, so the model has no DC solution and no moments at s0 = 0. No value-based
# gate can be shown for this fault: the moments, passivity and ngspice checks all need a model
# that has a DC solution, and none is made. What catches it is the product's own singularity
# check (the step metrics refuse an LU whose reciprocal condition estimate is not above 1e-14),
# with WOVELKERN SINGULAR before anything is written. The estimate of an exactly singular matrix
# is rounding noise: its digits differ between machines and floating-point libraries (5e-68 to
# 2e-20 on one, nan on another), so the tests assert the product's verdict (the error, which
# matrix it names, nothing written), never those digits; they print them as information. The
# unpatched product must write the same reductions.
set rds {0 200 2000 20000}
# sct_fault: {n,q,rd {rc errorcode message written hidden}} of each faulty reduction in the copy;
# the child also names the wovelkern it loaded, which must be the copy's (else the product was
# checked). A copy that does not build or run fails every rlc-7 test with its message.
if {[catch {
set copy_sct [::patched::copy sct_no_augmentation [file join $work copy_sct]]
file mkdir [file join $work sct_fault]
lassign [lindex [::patched::run $copy_sct [string cat \
    "set cases [list $cases]; set dir [list [file join $work sct_fault]]; set rds [list $rds]\n" {
    set res {}
    foreach n {coupled2 coupled3} {
        set net [::wovel::read_net [file join $cases $n.sp]]
        set m [llength [dict get $net pins]]
        foreach q {1 2 3} {
            foreach rd $rds {
                set path [file join $dir fault_${n}_${q}_$rd.sp]
                set rc [catch {::wovel::reduce_and_write $net -order [expr {$q * $m}] -rdrive $rd -out $path} msg opts]
                dict set res $n,$q,$rd [list $rc [dict get $opts -errorcode] $msg [file exists $path] \
                    [llength [glob -nocomplain -directory $dir -types hidden .fault_*]]]
            }
        }
        ::wovel::free_net $net
    }
    puts [list [list $res [lindex [lsearch -inline -index 1 [info loaded] Wovelkern] 0]]]
}]] 0] sct_fault sct_lib
if {![string match [file join $copy_sct ext]/* $sct_lib]} { error "the copy's run loaded $sct_lib, not its own wovelkern" }
} sct_err]} { set sct_fault {} } else { unset sct_err }

foreach n {coupled2 coupled3} {
    foreach q {1 2 3} {
        test rlc-7.$n.q$q "sct_no_augmentation.patch on $n q = $q: a singular G error at every rdrive, no model written; unpatched it writes one" -body {
            # Guards the catch of the planted fault: the copy's reduction stops as WOVELKERN
            # SINGULAR on the driven reduced G and writes nothing (no deck, no temporary file), at
            # rdrive 0 to 20k; the unpatched product reduces the same call to a deck. Fails if the
            # fault gets a model out, stops for another reason (another matrix, another error),
            # or if the clean reduction fails.
            if {[info exists ::sct_err]} { error $::sct_err }
            set m [llength [dict get $net($n) pins]]
            set out {}
            foreach rd $rds {
                lassign [dict get $sct_fault $n,$q,$rd] rc code msg written hidden
                set why [regexp {the driven reduced G is singular \(rcond [^)]+\)} $msg]
                if {[regexp {rcond ([^)]+)\)} $msg -> rcond]} { puts "    sct_no_augmentation $n q $q rdrive $rd: rcond $rcond (rounding noise, not judged)" }
                lappend out $rc $code $why $written $hidden
                set path [file join $work clean_${n}_${q}_$rd.sp]
                set ok [::wovel::reduce_and_write $net($n) -order [expr {$q * $m}] -rdrive $rd -out $path]
                lappend out [file exists $path] [dict get $ok report status]
                ::wovel::free_net [dict get $ok back]
                file delete $path
            }
            set out
        } -result [lrepeat [llength $rds] 1 {WOVELKERN SINGULAR} 1 0 0 1 reduced]
    }
}

# Guards the moment gate on quiet lines: the far end of coupled3's third line has m1 = 0 in the
# original (1e-38 s) and rounding in any correct deck (1e-23 s); with a relative limit only the
# gate flagged every unfaulted model. It must pass the unfaulted model and still fail when a
# neighbour's crosstalk moment (s2_A m1, 4e-3 of the driven sink's) moves by 2 %.
test rlc-7.gate {the moment gate: zero moments held to 1e-6 of the net's largest, real ones still to 1 %} -body {
    set ok [::wovel::reduce_and_write $net(coupled3) -order 12 -out [file join $work gate_c3.sp]]
    set rep [dict get $ok report]
    ::wovel::free_net [dict get $ok back]
    set clean [llength [dict get [::wovel::gate::moments $rep] violations]]
    set sinks {}
    foreach sk [dict get $rep sinks] {
        if {[dict get $sk pin] eq "s2_A"} {
            set red [dict get $sk moments reduced]
            dict set sk moments reduced [lreplace $red 0 0 [expr {[lindex $red 0] * 1.02}]]
        }
        lappend sinks $sk
    }
    dict set rep sinks $sinks
    set v [dict get [::wovel::gate::moments $rep] violations]
    list $clean [lmap x $v {list [dict get $x sink] [dict get $x kind]}]
} -result {0 {{s2_A m1}}}

# --- -method through the command line ---------------------------------------------------------
test rlc-cli-1 {wovel reduce coupled2.sp -method prima -order 8 -rdrive 2k writes a PRIMA deck} -body {
    set path [file join $work cli_prima.sp]
    set rc [catch {exec $wovel reduce [file join $cases coupled2.sp] -out $path -method prima -order 8 -rdrive 2k} out]
    list $rc [regexp {method prima  order 8  q 2 } $out] [file exists $path] \
        [expr {[regexp -all -line {^G\d+ } [read_text $path]] > 0}]
} -result {0 1 1 1}

test rlc-cli-2 {-method foo: a usage error, exit 1, nothing written} -body {
    set path [file join $work cli_foo.sp]
    set rc [catch {exec $wovel reduce [file join $cases coupled2.sp] -out $path -method foo -order 8} msg opts]
    list $rc [lindex [dict get $opts -errorcode] 0] [lindex [dict get $opts -errorcode] 2] \
        [regexp {^wovel: -method must be sct or prima, got 'foo'} $msg] [file exists $path]
} -result {1 CHILDSTATUS 1 1 0}

cleanupTests
