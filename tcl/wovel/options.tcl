# The one option parser of the Tcl API and the command line: -name value pairs over a dict of
# every known option and its default.
namespace eval ::wovel {}

# ARGLIST (-name value ...) over DEFAULTS (dict: every known option -> its default). An odd
# count or a name DEFAULTS lacks is an error with ERRORCODE that names the known options.
# Returns DEFAULTS with the given values set.
proc ::wovel::options {defaults arglist {errorcode {WOVEL USAGE}}} {
    if {[llength $arglist] % 2} {
        return -code error -errorcode $errorcode "options come in pairs: '[join $arglist]'"
    }
    foreach {k v} $arglist {
        if {![dict exists $defaults $k]} {
            return -code error -errorcode $errorcode "unknown option '$k' (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $k $v
    }
    return $defaults
}
