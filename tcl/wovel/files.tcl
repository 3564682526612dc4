# Small file helpers shared by the writers.
namespace eval ::wovel {}

# Write through a temporary file in the same folder and rename, so a failed run never leaves a
# half-written OUT behind.
proc ::wovel::write_atomic {path text} {
    set tmp [temp_beside $path]
    write_file $tmp $text $path
    commit_file $tmp $path
    return $path
}

# A temporary name for a write to PATH, in PATH's folder or, while that does not exist yet, in
# the nearest folder above it that does (same file system: the final rename stays atomic), so
# that a run that fails leaves no new folder behind.
proc ::wovel::temp_beside {path} {
    set dir [file dirname [file normalize $path]]
    while {![file isdirectory $dir] && [file dirname $dir] ne $dir} { set dir [file dirname $dir] }
    return [file join $dir .[file tail $path].tmp[pid]]
}

# Moves the finished temporary TMP to PATH, making PATH's folder if needed. A PATH that is no
# place for a file (out_file_problem) is refused, TMP removed: a rename onto a folder would move
# TMP into it and report success.
proc ::wovel::commit_file {tmp path} {
    set why [out_file_problem $path]
    if {$why eq "" && [catch {
        file mkdir [file dirname [file normalize $path]]
        file rename -force $tmp $path
    } msg]} {
        set why "'$path': $msg"
    }
    # A folder made at PATH after the check above: the rename has moved TMP into it.
    set inside [file join $path [file tail $tmp]]
    if {$why eq "" && [file isdirectory $path]} {
        file delete -force $inside
        set why "'$path' is a folder: give a file name"
    }
    if {$why ne ""} {
        file delete -force $tmp
        return -code error -errorcode {WOVEL WRITE} "cannot write: $why"
    }
}

# Why PATH is no place for a file the run writes, as "'PATH' ..." text, or "" when it is one: a
# folder, a name ending in `/` (or `.`, `..`), a place under a file, a folder that takes no files,
# a file that cannot be replaced. Nothing is made or changed.
proc ::wovel::out_file_problem {path} {
    if {[file isdirectory $path] || [string match */ $path] || [file tail $path] in {. ..}} {
        return "'$path' is a folder: give a file name"
    }
    # The nearest existing folder above PATH must be a folder that takes files.
    set dir [file dirname [file normalize $path]]
    while {![file exists $dir]} { set dir [file dirname $dir] }
    if {![file isdirectory $dir]} { return "'$path': '$dir' is a file, not a folder" }
    if {![file writable $dir]} { return "'$path': folder '$dir' is not writable" }
    if {[file exists $path] && ![file writable $path]} { return "'$path' is not writable" }
    return ""
}

# The one check of the files a command writes, run before any work starts: PLACES {OPTION PATH
# ...} (an empty PATH is an option not given), INPUTS {WHAT PATH ...} the files the run reads.
# Each PATH must be a place for a file (out_file_problem), no input, and no other option's file.
# An error with ERRORCODE names the option and the path; nothing is made.
proc ::wovel::check_out_files {places {inputs {}} {errorcode {WOVEL USAGE}}} {
    set seen {}
    foreach {opt p} $places {
        if {$p eq ""} continue
        set why [out_file_problem $p]
        if {$why ne ""} { return -code error -errorcode $errorcode "$opt $why" }
        foreach {what in} $inputs {
            if {$in ne "" && [same_file $p $in]} {
                return -code error -errorcode $errorcode "$opt '$p' is the $what: it would be overwritten"
            }
        }
        foreach {o q} $seen {
            if {[same_file $p $q]} { return -code error -errorcode $errorcode "$o and $opt name the same file '$q'" }
        }
        lappend seen $opt $p
    }
}

proc ::wovel::same_file {a b} {
    if {[file normalize $a] eq [file normalize $b]} { return 1 }
    if {[file exists $a] && [file exists $b]} {
        file stat $a sa
        file stat $b sb
        return [expr {$sa(dev) == $sb(dev) && $sa(ino) == $sb(ino)}]
    }
    return 0
}

# Writes TEXT to TMP; errors name FINAL, the file the user asked for.
proc ::wovel::write_file {tmp text {final ""}} {
    if {$final eq ""} { set final $tmp }
    if {[catch {
        set f [open $tmp w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
    } msg]} {
        catch {close $f}
        file delete -force $tmp
        return -code error -errorcode {WOVEL WRITE} "cannot write '$final': $msg"
    }
}

# The whole text of PATH.
proc ::wovel::read_file {path} {
    set ch [open $path r]
    try { return [read $ch] } finally { close $ch }
}

# The text of the deck template decks/NAME, read once per process.
proc ::wovel::deck_template {name} {
    variable deck_templates
    if {![info exists deck_templates($name)]} {
        set deck_templates($name) [read_file [file join $::wovel::root decks $name]]
    }
    return $deck_templates($name)
}
