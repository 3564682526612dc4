# OpenRCX rules reader (the kit's rules.openrcx.sky130A.{min,nom,max}.calibre): capacitance tables
# per layer and situation, read at run time so that no coupling value is typed into the product.
# Format (as the kit's files are written): a table starts "Metal N KIND ARGS" ("Metal 6 OVER 0"), then
# "DIST count C width W", C rows "spacing coupling ground res" and "END DIST". "Metal 1" is the
# first routing layer of the tech LEF (li1 in sky130), "Metal 2" the second, and so on.
namespace eval ::wovel::rcx {}

proc ::wovel::rcx::Error {path line msg} {
    return -code error -errorcode {WOVEL RCX} "$path:$line: $msg"
}

# "Metal N KIND ARGS" -> {width W rows {{spacing coupling ground res} ...} line L}, rows in file
# order. Only tables with a DIST block are returned.
proc ::wovel::rcx::read_tables {path} {
    if {[catch {open $path r} f]} {
        return -code error -errorcode {WOVEL RCX} "$path: cannot read RCX rules: $f"
    }
    try {
        set lines [split [read $f] \n]
    } finally {
        close $f
    }
    set out [dict create]
    set key ""
    set rows {}
    set want -1
    set ln 0
    foreach l $lines {
        incr ln
        set w [regexp -all -inline {\S+} $l]
        if {$want >= 0} {
            if {[lindex $w 0] eq "END" && [lindex $w 1] eq "DIST"} {
                if {[llength $rows] != $want} {
                    Error $path $ln "table '$key' declares $want rows and has [llength $rows]"
                }
                dict set out $key rows $rows
                set want -1
                continue
            }
            if {[llength $w] != 4} {
                Error $path $ln "table '$key': a row has 4 numbers, got '$l'"
            }
            foreach x $w {
                if {![string is double -strict $x]} { Error $path $ln "table '$key': '$x' is not a number" }
            }
            lappend rows $w
            continue
        }
        if {[lindex $w 0] eq "Metal" && [llength $w] >= 3} {
            set key [join $w]
            set keyline $ln
        } elseif {[lindex $w 0] eq "DIST" && [lindex $w 1] eq "count" && [lindex $w 3] eq "width"} {
            if {$key eq ""} { Error $path $ln "DIST before any 'Metal' line" }
            set want [lindex $w 2]
            set width [lindex $w 4]
            if {![string is integer -strict $want] || $want < 0 || ![string is double -strict $width]} {
                Error $path $ln "bad DIST line '$l'"
            }
            set rows {}
            dict set out $key [dict create width $width rows {} line $keyline]
        }
    }
    if {$want >= 0} { Error $path $ln "table '$key' has no END DIST" }
    return $out
}

# Coupling capacitance (pF per um of parallel run) of one wire to ONE neighbour at edge-to-edge
# SPACING (um), from the "Metal N OVER 0" table (the wire over the substrate, nothing between),
# interpolated linearly in spacing as OpenRCX does between pattern rows. N = RCXINDEX. WIDTH must be
# the table's wire width: the tables hold one width each.
proc ::wovel::rcx::coupling_per_um {tables rcxindex width spacing {path rules}} {
    set key "Metal $rcxindex OVER 0"
    if {![dict exists $tables $key]} {
        return -code error -errorcode {WOVEL RCX} "$path: no table '$key'"
    }
    set t [dict get $tables $key]
    set ln [dict get $t line]
    if {abs([dict get $t width] - $width) > 1e-9 * $width} {
        Error $path $ln "table '$key' is for width [dict get $t width] um, the wire is $width um"
    }
    # The last row (coupling 0) is the isolated wire, not a spacing point.
    set pts {}
    foreach r [dict get $t rows] {
        if {[lindex $r 1] > 0} { lappend pts [lrange $r 0 1] }
    }
    if {[llength $pts] < 2} { Error $path $ln "table '$key' has fewer than two coupling rows" }
    set lo [lindex $pts 0 0]
    set hi [lindex $pts end 0]
    if {$spacing < $lo || $spacing > $hi} {
        Error $path $ln "spacing $spacing um is outside table '$key' ($lo..$hi um)"
    }
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a s0 c0
        lassign $b s1 c1
        if {$s1 <= $s0} { Error $path $ln "table '$key': spacings not increasing ($s0, $s1)" }
        if {$spacing >= $s0 && $spacing <= $s1} {
            return [expr {$c0 + ($c1 - $c0) * ($spacing - $s0) / ($s1 - $s0)}]
        }
    }
}
