# SPICE number syntax and small file helpers shared by the readers and writers.
namespace eval ::wovel {}

# SPICE scale suffixes, longest first so that "meg" wins over "m" and "mil" over "m".
# Letters after the scale are units ("10pF", "1kohm") and are ignored, as SPICE does.
proc ::wovel::parse_spice_number {text} {
    set t [string tolower $text]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $t -> mant suffix]} {
        return -code error -errorcode {WOVEL NUMBER} "not a SPICE number: '$text'"
    }
    set scale 1.0
    set unit $suffix
    set exp10 0
    foreach {pre mult pow} {meg 1e6 6 mil 25.4e-6 {} t 1e12 12 g 1e9 9 k 1e3 3 m 1e-3 -3 u 1e-6 -6 n 1e-9 -9 p 1e-12 -12 f 1e-15 -15 a 1e-18 -18} {
        if {[string match $pre* $suffix]} {
            set scale $mult
            set exp10 $pow
            set unit [string range $suffix [string length $pre] end]
            break
        }
    }
    # What follows the scale may only be a unit name; anything else is a typo, not a value.
    if {$unit ni {"" ohm ohms f h v a s hz}} {
        return -code error -errorcode {WOVEL NUMBER} "not a SPICE number: '$text'"
    }
    # Fold a power-of-ten scale into the decimal exponent so that "10f" is the double nearest
    # 1e-14, exactly what the same number written in SPEF or %g form reads as.
    if {$exp10 ne ""} {
        regexp {^([^e]*)(?:e([+-]?[0-9]+))?$} $mant -> digits e
        if {$e eq ""} { set e 0 }
        return [expr {double("${digits}e[expr {$e + $exp10}]")}]
    }
    return [expr {double($mant) * $scale}]
}

# Write through a temporary file in the same folder and rename, so a failed run never leaves a
# half-written OUT behind.
proc ::wovel::write_atomic {path text} {
    set dir [file dirname [file normalize $path]]
    file mkdir $dir
    set tmp [file join $dir .[file tail $path].tmp[pid]]
    try {
        set f [open $tmp w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $path
    } on error {msg opts} {
        catch {close $f}
        file delete -force $tmp
        return -options $opts $msg
    }
    return $path
}

proc ::wovel::input_error {file line msg {id INPUT}} {
    return -code error -errorcode [list WOVEL $id] "$file:$line: $msg"
}
