# Small file helpers shared by the writers.
namespace eval ::wovel {}

# Write through a temporary file in the same folder and rename, so a failed run never leaves a
# half-written OUT behind.
proc ::wovel::write_atomic {path text} {
    set tmp [temp_beside $path]
    write_file $tmp $text $path
    if {[catch {file rename -force $tmp $path} msg]} {
        file delete -force $tmp
        return -code error -errorcode {WOVEL WRITE} "cannot write '$path': $msg"
    }
    return $path
}

# A temporary name beside PATH (its folder made if missing), for a write that is renamed into
# place only once everything has succeeded.
proc ::wovel::temp_beside {path} {
    set dir [file dirname [file normalize $path]]
    if {[catch {file mkdir $dir} msg]} {
        return -code error -errorcode {WOVEL WRITE} "cannot make folder '$dir' for '$path': $msg"
    }
    return [file join $dir .[file tail $path].tmp[pid]]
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
