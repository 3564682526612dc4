# Shared by the sta scripts (sta/wire_delays.tcl, sta/paths.tcl): the run folder's parameters
# and the one way a script fails. Sourced from the script's own folder.
namespace eval ::wovel_run {}

# Print an "Error" line (the caller cannot mistake a partial run for a good one) and stop.
proc ::wovel_run::fail {who msg} {
    puts "Error: wovel $who: $msg"
    exit 1
}

# The dict params.tcl in the current folder returns; every key of KEYS must be there.
proc ::wovel_run::params {who keys} {
    set pfile [file join [pwd] params.tcl]
    if {![file readable $pfile]} { fail $who "no params.tcl in [pwd]" }
    set p [source $pfile]
    foreach k $keys {
        if {![dict exists $p $k]} { fail $who "params.tcl lacks $k" }
    }
    return $p
}
