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

# Moves the finished temporary TMP to PATH, making PATH's folder if needed.
proc ::wovel::commit_file {tmp path} {
    if {[catch {
        file mkdir [file dirname [file normalize $path]]
        file rename -force $tmp $path
    } msg]} {
        file delete -force $tmp
        return -code error -errorcode {WOVEL WRITE} "cannot write '$path': $msg"
    }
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
