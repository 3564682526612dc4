# The case c-missing-kit: the README's test command (`make check`) run with an input missing must
# fail, and every test file whose tests need that input must report failures naming it; no test
# may be skipped (tests/needs.tcl, tests/all.tcl).
#
#   tclsh tests/missing_inputs.tcl CASEDIR ?-only NAME?
#
# Scenarios, each in folders made fresh under the system's temporary folder:
#   empty     PDK_ROOT an empty folder                        (hd, hdll and rcx missing)
#   no_hdll   PDK_ROOT holding only sky130A (a link to the real one)          (hdll missing)
#   no_TOOL   the real kit, PATH without TOOL (ngspice, sta, yosys)           (TOOL missing)
#   no_spec   the sign-off specification named as a file that does not exist  (spec missing)
# Each scenario runs the files that declare a missing input (`make check TESTS=...`): a file
# that declares none of them uses none, so it runs exactly as in the main `make check`, and the
# whole suite five times over would take most of CI's budget. For each scenario: the command
# must exit non-zero; its closing line must count no skipped test; every file that declares a
# missing input (`::needs::gate C {... INPUT ...}`) must print its `needs: FILE: C: INPUT: ...`
# line and count at least one failure. CASEDIR/README.md must exist (the case's statement).
# Prints one line per scenario; exit status 0 only when every one holds.
namespace eval ::missing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable tools {ngspice sta yosys}
}

# Test file -> the inputs its gates declare.
proc ::missing::declared {} {
    variable here
    set out [dict create]
    foreach f [lsort [glob -directory $here *.test]] {
        set text [::wovel::read_file $f]
        set ins {}
        foreach {-> c what} [regexp -all -inline -line {^\s*::needs::gate\s+(\S+)\s+\{([^\}]*)\}} $text] {
            lappend ins {*}$what
        }
        if {[llength $ins]} { dict set out [file rootname [file tail $f]] [lsort -unique $ins] }
    }
    return $out
}

# A folder of links to every program on PATH but HIDE.
proc ::missing::path_without {hide dir} {
    file mkdir $dir
    foreach d [split $::env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} continue
        foreach p [glob -nocomplain -directory $d -types {f l} *] {
            set n [file tail $p]
            if {$n eq $hide || [file exists [file join $dir $n]] || ![file executable $p]} continue
            file link -symbolic [file join $dir $n] $p
        }
    }
    return $dir
}

# Run `make check` with ENV (a dict of variables) and TESTS (file names; "" for all). Returns
# {rc output}.
proc ::missing::run_check {envset tests} {
    variable root
    set saved [dict create]
    try {
        dict for {k v} $envset {
            if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
            set ::env($k) $v
        }
        set cmd [list make -s -C $root check]
        if {[llength $tests]} { lappend cmd "TESTS=[join $tests]" }
        set rc [catch {exec {*}$cmd 2>@1} out]
    } finally {
        dict for {k v} $envset {
            if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset -nocomplain ::env($k) }
        }
    }
    return [list $rc $out]
}

# Check one scenario's output: MISSING the inputs it lacks, FILES the files that ran.
proc ::missing::verdict {name rc out missing files} {
    set bad {}
    if {!$rc} { lappend bad "the test command exited 0" }
    if {![regexp -line {^(\d+) passed, (\d+) failed(, (\d+) skipped)?$} $out -> p f - s]} {
        lappend bad "no closing line \"N passed, N failed\""
    } elseif {$s ne "" && $s > 0} {
        lappend bad "$s test(s) skipped"
    }
    set need 0
    dict for {file ins} [declared] {
        if {[llength $files] && $file ni $files} continue
        set hit [lmap i $ins {expr {$i in $missing ? $i : [continue]}}]
        if {![llength $hit]} continue
        incr need
        foreach i $hit {
            if {![regexp -line "^needs: $file\\.test: \\S+: (\[^\\n\]*; )?$i: " $out]} {
                lappend bad "$file.test declares $i but printed no needs line naming it"
            }
        }
        if {![regexp -line "^---- $file\\.test: (\\d+) passed, (\\d+) failed" $out -> fp ff] || $ff == 0} {
            lappend bad "$file.test needs [join $hit {, }] and counted no failure"
        }
    }
    if {!$need} { lappend bad "no test file declares [join $missing {, }]" }
    return $bad
}

proc ::missing::main {argv} {
    variable tools
    set case [lindex $argv 0]
    if {$case eq "" || ![file readable [file join $case README.md]]} {
        puts "missing inputs: FAIL: no case statement [file join $case README.md]"
        return 1
    }
    set only [expr {[lindex $argv 1] eq "-only" ? [lindex $argv 2] : ""}]
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        puts "missing inputs: FAIL: the real kit is needed to build the scenarios (PDK_ROOT)"
        return 1
    }
    set tmp [file join [::wovel::bench::TempDir] wovel_missing_[pid]]
    file delete -force $tmp
    file mkdir [file join $tmp empty] [file join $tmp half]
    file link -symbolic [file join $tmp half sky130A] [file join $::env(PDK_ROOT) sky130A]
    # The scenarios' rows and scratch folders stay apart from this run's; the patched builds of
    # the extension (tests/patched.tcl) are the main run's.
    set cache [expr {[info exists ::env(WOVEL_PATCHED_CACHE)] && $::env(WOVEL_PATCHED_CACHE) ne "" ?
        $::env(WOVEL_PATCHED_CACHE) : [file join [::wovel::bench::TempDir] wovel_patched_cache]}]
    set base [dict create WOVEL_UNMET_DIR [file join $tmp unmet] TMPDIR $tmp WOVEL_PATCHED_CACHE $cache]
    set scen [list \
        empty   [dict merge $base [dict create PDK_ROOT [file join $tmp empty]]] {hd hdll rcx} \
        no_hdll [dict merge $base [dict create PDK_ROOT [file join $tmp half]]] {hdll}]
    foreach t $tools {
        lappend scen no_$t [dict merge $base [dict create PATH [path_without $t [file join $tmp bin_$t]]]] [list $t]
    }
    lappend scen no_spec [dict merge $base [dict create WOVEL_SPEC_FILE [file join $tmp no_such_signoff.tcl]]] {spec}
    set fails 0
    foreach {name envset miss} $scen {
        if {$only ne "" && $name ne $only} continue
        set files {}
        dict for {f ins} [declared] {
            if {[llength [lmap i $miss {expr {$i in $ins ? $i : [continue]}}]]} { lappend files $f }
        }
        set t0 [clock milliseconds]
        lassign [run_check $envset $files] rc out
        set bad [verdict $name $rc $out $miss $files]
        set summary [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed.*$} $out] end]
        puts [format "missing inputs %-10s %s: %s (%s; %.0f s)" $name [join $miss {, }] \
            [expr {[llength $bad] ? "FAIL" : "pass"}] $summary [expr {([clock milliseconds] - $t0) / 1e3}]]
        foreach b $bad { puts "  $b" }
        if {[llength $bad]} {
            incr fails
            set f [file join $tmp $name.log]
            ::wovel::write_file $f $out
            puts "  output: $f"
        }
    }
    if {!$fails} { file delete -force $tmp }
    return [expr {$fails ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    package require wovel
    exit [::missing::main $::argv]
}
