# Guards the one check of the files the commands write (::wovel::check_out_files, and
# ::wovel::write_atomic at the write) through the runner of the case c-output-folder
# (tests/output_folders.tcl; .ci/run runs it on the shared case itself): every command option
# that names a file, given an existing folder, the same with a trailing `/`, or a new name
# ending in `/`, must exit non-zero naming the option and the path and leave nothing behind. It
# fails when a command accepts a folder, starts its work before refusing (a new run folder),
# leaves a temporary file inside the folder or a file named after the path; when write_atomic
# moves its temporary file into a folder; when the runner passes a run that exits 0, does not
# name the path or leaves a file; and when a planted fault (tests/patches/
# files_write_into_folder.patch: no check, the rename onto a folder) goes unseen.
# Run: tclsh tests/all.tcl output_folders  (about 10 s: every run is refused before any work)
package require tcltest 2
namespace import ::tcltest::*
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
package require wovel
source [file join $::here output_folders.tcl]
source [file join $::here patched.tcl]

set ::work [file join [pwd] outfolders_work]
file delete -force $::work
file mkdir $::work

# A fresh empty folder under the work folder.
proc fresh {name} {
    set d [file join $::work $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# The runner as CI runs it: {exit-status output}.
proc runner {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::here output_folders.tcl] {*}$args 2>@1} out]
    list $rc $out
}

# ---- the runner itself -------------------------------------------------------------------------
# Fails if the runner runs without the case's statement, or does not pass a case folder that has it.
test outfolders-case.1 {the runner fails on a missing case folder or one without README.md} -body {
    set empty [fresh empty_case]
    set case [fresh case]
    ::wovel::write_file [file join $case README.md] "# c-output-folder\n"
    lassign [runner [file join $::work nothere]] rc1 out1
    lassign [runner $empty] rc2 out2
    lassign [runner $case -only {reduce -out}] rc3 out3
    list $rc1 [string match "*FAIL: no case folder*nothere*" $out1] \
        $rc2 [string match "*FAIL: no README.md in the case folder*empty_case*" $out2] \
        $rc3 [string match "*: 4 runs, 0 failed" $out3]
} -result {1 1 1 1 0 1}

# The verdict fails a run for each way it can be wrong; a refused run passes.
test outfolders-verdict.1 {the verdict names each fault of a run and passes a refusal} -body {
    set msg "wovel: -out 'outdir' is a folder: give a file name"
    set before {{outdir d}}
    list \
        [::outfolders::verdict -out outdir 1 $msg $before $before] \
        [::outfolders::verdict -out outdir 0 $msg $before $before] \
        [::outfolders::verdict -out outdir 1 "wovel: -out is a folder" $before $before] \
        [::outfolders::verdict -out outdir 1 "wovel: 'outdir' is a folder" $before $before] \
        [::outfolders::verdict -out outdir 1 $msg $before {{outdir d} {outdir/.outdir.tmp42 f}}] \
        [::outfolders::verdict -out newdir/ 1 "wovel: -out 'newdir/' is a folder" {} {{newdir f}}] \
        [::outfolders::verdict -out outdir 1 $msg $before {{outdir d} {run d}}] \
        [::outfolders::verdict -out outdir 1 $msg $before {}]
} -result [list {} {{exit status 0}} {{the message does not name the path 'outdir'}} \
    {{the message does not name the option -out}} {{left behind: outdir/.outdir.tmp42 f}} \
    {{left behind: newdir f}} {{left behind: run d}} {{removed: outdir d}}]

# ---- every command option that writes a named file ---------------------------------------------
# Fails naming the run, its exit status, the problem and the last line it printed.
set n 0
foreach label [dict keys $::outfolders::runs] {
    test outfolders-run.[incr n] "$label: a folder or a name ending in / is refused, nothing left" -body {
        set r [::outfolders::check -only $label]
        list [dict get $r pass] [dict get $r runs] [lsearch -all -inline [dict get $r lines] FAIL*]
    } -result {1 4 {}}
}

# The other places for no file, through the same check in commands other than reduce (whose own
# cases are in tests/bad_inputs.test): a file as a folder on the way, two options naming one file,
# a report over the library it checks, an -unmet folder that is a file.
test outfolders-run.12 {characterize, libcheck and signoff refuse the other places for no file} -body {
    set d [fresh places]
    ::wovel::write_file [file join $d plain.txt] "text\n"
    file copy [file join $::here cases liberty good.lib] [file join $d l.lib]
    set wovel [file join $::root bin wovel]
    set out {}
    foreach {argl want} [list \
        [list characterize -lib hd -cells inv_2 -rundir [file join $d run] -out [file join $d plain.txt x.lib]] \
            "*-out '*plain.txt/x.lib': '*plain.txt' is a file, not a folder*" \
        [list characterize -lib hd -cells inv_2 -rundir [file join $d run] -out [file join $d a.lib] -report [file join $d a.lib]] \
            "*-out and -report name the same file '*a.lib'*" \
        [list libcheck -hd [file join $d l.lib] -rundir [file join $d run] -report [file join $d l.lib]] \
            "*-report '*l.lib' is the -hd library: it would be overwritten*" \
        [list signoff -grid inv_2 -rundir [file join $d run] -unmet [file join $d plain.txt]] \
            "*-unmet '*plain.txt/signoff-sample.rows': '*plain.txt' is a file, not a folder*"] {
        set rc [catch {exec $wovel {*}$argl 2>@1} msg]
        lappend out $rc [string match $want $msg]
    }
    lappend out [::outfolders::tree $d] [::wovel::read_file [file join $d plain.txt]] \
        [string equal [::wovel::read_file [file join $d l.lib]] [::wovel::read_file [file join $::here cases liberty good.lib]]]
} -result [list 1 1 1 1 1 1 1 1 {{l.lib f} {plain.txt f}} "text\n" 1]

# ---- write_atomic ------------------------------------------------------------------------------
# Fails if the write moves its temporary file into a folder, makes a file named after a path
# ending in `/`, or leaves its temporary file; the file case shows the write itself works.
test outfolders-write.1 {write_atomic onto a folder fails naming it and leaves nothing} -body {
    set d [fresh write]
    file mkdir [file join $d outdir]
    set out {}
    foreach p [list [file join $d outdir] [file join $d outdir]/ [file join $d newdir]/] {
        lappend out [catch {::wovel::write_atomic $p "text\n"} msg] [string match "*'$p' is a folder*" $msg]
    }
    lappend out [::outfolders::tree $d]
    ::wovel::write_atomic [file join $d sub f.txt] "text\n"
    lappend out [::outfolders::tree $d] [::wovel::read_file [file join $d sub f.txt]]
} -result [list 1 1 1 1 1 1 {{outdir d}} {{outdir d} {sub d} {sub/f.txt f}} "text\n"]

# A folder made at the path after the check (here: the check made to pass) is still found at the
# write: the temporary file the rename moved into it is removed and the write fails.
test outfolders-write.2 {a folder that appears at the path before the rename is found} -body {
    set d [fresh race]
    file mkdir [file join $d outdir]
    rename ::wovel::out_file_problem ::wovel::out_file_problem_saved
    proc ::wovel::out_file_problem {path} { return "" }
    try {
        set rc [catch {::wovel::write_atomic [file join $d outdir] "text\n"} msg]
    } finally {
        rename ::wovel::out_file_problem {}
        rename ::wovel::out_file_problem_saved ::wovel::out_file_problem
    }
    list $rc [string match "*outdir' is a folder*" $msg] [::outfolders::tree $d]
} -result {1 1 {{outdir d}}}

# ---- a planted fault ---------------------------------------------------------------------------
# The runner must see the behaviour the case reports (exit 0, the temporary file inside the
# folder, a file named after NEW/) on a copy without the check; the product passes the same runs
# (outfolders-run.5 and .11).
test outfolders-fault.1 {with the check taken out, the runner fails every run it makes} -body {
    set dest [::patched::copy files_write_into_folder [file join $::work patched]]
    set out {}
    foreach label {{reduce -out} {unmet -out}} {
        set r [::outfolders::check -only $label -bin [file join $dest bin wovel]]
        set lines [dict get $r lines]
        lappend out [dict get $r pass] [llength [lsearch -all $lines "FAIL*exit status 0*"]] \
            [llength [lsearch -all $lines "FAIL*left behind: outdir/.outdir.tmp*"]] \
            [llength [lsearch -all $lines "FAIL*left behind: newdir f*"]]
    }
    set out
} -result {0 4 2 2 0 4 2 2}

file delete -force $::work
cleanupTests
