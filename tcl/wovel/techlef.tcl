# LEF reader: per-layer wire R and C of the interconnect corner, taken from the tech LEF the
# corner's RC pair names so that no process number is ever typed into the product; and the
# cells' MACROs (size, pins, DIRECTION, USE) of a cell LEF for the pair check. One tokenizer.
namespace eval ::wovel::techlef {}

proc ::wovel::techlef::Error {path line msg} {
    return -code error -errorcode {WOVEL TECHLEF} "$path:$line: $msg"
}

# Token list {text line ...}. Quoted strings stay one token because LEF58 properties carry ';'
# inside quotes ("TYPE NWELL ;"), and ';' is split off a word because some writers glue it on.
proc ::wovel::techlef::Tokens {path {what "tech LEF"}} {
    if {[catch {open $path r} f]} {
        return -code error -errorcode {WOVEL TECHLEF} "$path: cannot read $what: $f"
    }
    try {
        set text [read $f]
    } finally {
        close $f
    }
    set tokens {}
    set line 1
    set pos 0
    foreach pair [regexp -all -inline -indices {"[^"]*"|#[^\n]*|;|[^\s";#]+|"} $text] {
        lassign $pair a b
        # Newlines only sit between tokens or inside a quoted string, so count the stretch
        # since the last token start to know the line of this one.
        set line [expr {$line + [regexp -all {\n} [string range $text $pos [expr {$a - 1}]]]}]
        set pos $a
        set tok [string range $text $a $b]
        if {[string index $tok 0] eq "#"} continue
        if {$tok eq "\""} {
            Error $path $line "unterminated quoted string"
        }
        lappend tokens $tok $line
    }
    return $tokens
}

# Skip a top-level construct that ends with "END name" (SITE x ... END x, UNITS ... END UNITS);
# returns the index after it.
proc ::wovel::techlef::SkipBlock {path tokens i endname startline what} {
    set n [llength $tokens]
    for {} {$i < $n} {incr i 2} {
        if {[lindex $tokens $i] eq "END" && [lindex $tokens $i+2] eq $endname} {
            return [expr {$i + 4}]
        }
    }
    Error $path $startline "$what has no 'END $endname'"
}

# Returns {statements nextindex}: each statement a list {line word word ...} up to its ';'.
proc ::wovel::techlef::LayerBody {path tokens i name startline} {
    set n [llength $tokens]
    set stmts {}
    while {$i < $n} {
        set tok [lindex $tokens $i]
        set line [lindex $tokens $i+1]
        if {$tok eq "END"} {
            set end [lindex $tokens $i+2]
            if {$end ne $name} {
                Error $path $line "LAYER $name closed by 'END $end'"
            }
            return [list $stmts [expr {$i + 4}]]
        }
        set st [list $line]
        while {$i < $n && [lindex $tokens $i] ne ";"} {
            if {[lindex $tokens $i] eq "END" && [llength $st] > 1} {
                Error $path $line "statement '[lrange $st 1 end]' in LAYER $name has no ';'"
            }
            lappend st [lindex $tokens $i]
            incr i 2
        }
        if {$i >= $n} {
            Error $path $line "LAYER $name (line $startline) runs to the end of the file"
        }
        incr i 2
        lappend stmts $st
    }
    Error $path $startline "LAYER $name has no 'END $name'"
}

proc ::wovel::techlef::Number {path line text what} {
    # A negative or infinite per-layer value would still build a net, just a meaningless one.
    if {![string is double -strict $text] || !($text >= 0 && $text < 1e300)} {
        Error $path $line "$what: '$text' is not a finite number >= 0"
    }
    return [expr {double($text)}]
}

# Every LAYER block in file order: list of {name type line statements}.
proc ::wovel::techlef::Layers {path} {
    set tokens [Tokens $path]
    set n [llength $tokens]
    set layers {}
    set seen {}
    set i 0
    while {$i < $n} {
        set tok [lindex $tokens $i]
        set line [lindex $tokens $i+1]
        switch -- $tok {
            LAYER {
                set name [lindex $tokens $i+2]
                if {$name eq "" || $name eq ";"} {
                    Error $path $line "LAYER without a name"
                }
                if {[dict exists $seen $name]} {
                    Error $path $line "LAYER $name defined twice (first at line [dict get $seen $name])"
                }
                dict set seen $name $line
                lassign [LayerBody $path $tokens [expr {$i + 4}] $name $line] stmts i
                set type ""
                foreach st $stmts {
                    if {[lindex $st 1] eq "TYPE"} { set type [lindex $st 2] }
                }
                lappend layers [list $name $type $line $stmts]
            }
            SITE - VIA - VIARULE - MACRO - NONDEFAULTRULE - ARRAY {
                set i [SkipBlock $path $tokens [expr {$i + 4}] [lindex $tokens $i+2] $line "$tok [lindex $tokens $i+2]"]
            }
            UNITS - PROPERTYDEFINITIONS - SPACING - NOISETABLE - CORRECTIONTABLE - IRDROP - DIELECTRIC {
                set i [SkipBlock $path $tokens [expr {$i + 2}] $tok $line $tok]
            }
            END {
                # END LIBRARY: nothing after it is part of the library.
                break
            }
            default {
                while {$i < $n && [lindex $tokens $i] ne ";"} { incr i 2 }
                if {$i >= $n} {
                    Error $path $line "statement '$tok' has no ';'"
                }
                incr i 2
            }
        }
    }
    return $layers
}

# LAYER -> {rpersq OHM/SQ cpersqdist PF/UM2 edgecap PF/UM width UM pitch UM ?thickness UM?} for
# each ROUTING layer, in file order (bottom of the stack first). THICKNESS is optional in LEF and
# only the inductance of a wire needs it, so it is returned when the file gives it.
proc ::wovel::techlef::read_layers {path} {
    set out [dict create]
    foreach layer [Layers $path] {
        lassign $layer name type line stmts
        if {$type ne "ROUTING"} continue
        set d [dict create]
        foreach st $stmts {
            set sl [lindex $st 0]
            set words [lrange $st 1 end]
            switch -- [lindex $words 0] {
                RESISTANCE {
                    if {[lindex $words 1] eq "RPERSQ"} {
                        dict set d rpersq [Number $path $sl [lindex $words 2] "LAYER $name RESISTANCE RPERSQ"]
                    }
                }
                CAPACITANCE {
                    if {[lindex $words 1] eq "CPERSQDIST"} {
                        dict set d cpersqdist [Number $path $sl [lindex $words 2] "LAYER $name CAPACITANCE CPERSQDIST"]
                    }
                }
                EDGECAPACITANCE {
                    dict set d edgecap [Number $path $sl [lindex $words 1] "LAYER $name EDGECAPACITANCE"]
                }
                WIDTH {
                    dict set d width [Number $path $sl [lindex $words 1] "LAYER $name WIDTH"]
                }
                PITCH {
                    # "PITCH x y" (LEF 5.6+) gives both directions; the first is the preferred one.
                    dict set d pitch [Number $path $sl [lindex $words 1] "LAYER $name PITCH"]
                }
                THICKNESS {
                    dict set d thickness [Number $path $sl [lindex $words 1] "LAYER $name THICKNESS"]
                }
            }
        }
        foreach key {rpersq cpersqdist edgecap width pitch} {
            if {![dict exists $d $key]} {
                Error $path $line "ROUTING LAYER $name has no [dict get {rpersq {RESISTANCE RPERSQ} cpersqdist {CAPACITANCE CPERSQDIST} edgecap EDGECAPACITANCE width WIDTH pitch PITCH} $key]"
            }
        }
        if {[dict get $d width] <= 0} {
            Error $path $line "ROUTING LAYER $name has WIDTH [dict get $d width]"
        }
        dict set out $name [dict create rpersq [dict get $d rpersq] cpersqdist [dict get $d cpersqdist] \
            edgecap [dict get $d edgecap] width [dict get $d width] pitch [dict get $d pitch]]
        if {[dict exists $d thickness]} {
            if {[dict get $d thickness] <= 0} {
                Error $path $line "ROUTING LAYER $name has THICKNESS [dict get $d thickness]"
            }
            dict set out $name thickness [dict get $d thickness]
        }
    }
    if {[dict size $out] == 0} {
        Error $path 1 "no ROUTING layer"
    }
    return $out
}

# CUT -> {resistance OHM below LAYER above LAYER}: the routing layers a cut joins are its
# neighbours in the file, which is how LEF orders the stack. Cuts without a RESISTANCE are left
# out, so a caller sees that the file gives no value rather than a zero.
proc ::wovel::techlef::read_cuts {path} {
    set layers [Layers $path]
    set out [dict create]
    set k 0
    foreach layer $layers {
        lassign $layer name type line stmts
        if {$type eq "CUT"} {
            set below ""
            for {set j [expr {$k - 1}]} {$j >= 0} {incr j -1} {
                if {[lindex $layers $j 1] in {ROUTING CUT}} { set below [lindex $layers $j]; break }
            }
            set above ""
            for {set j [expr {$k + 1}]} {$j < [llength $layers]} {incr j} {
                if {[lindex $layers $j 1] in {ROUTING CUT}} { set above [lindex $layers $j]; break }
            }
            foreach st $stmts {
                if {[lindex $st 1] eq "RESISTANCE"} {
                    set r [Number $path [lindex $st 0] [lindex $st 2] "LAYER $name RESISTANCE"]
                    if {[lindex $below 1] eq "ROUTING" && [lindex $above 1] eq "ROUTING"} {
                        dict set out $name [dict create resistance $r below [lindex $below 0] above [lindex $above 0]]
                    }
                }
            }
        }
        incr k
    }
    return $out
}

# MACROs CELLS (full names) of the cell LEF PATH: dict name -> {line N class C size {W H}
# pins {PIN {direction D use U line L} ...}}, DIRECTION and USE lower-case ("output tristate"
# stays two words), a PIN without them gets "". PORT and OBS geometry is skipped; a macro not
# asked for is skipped whole. A macro the file lacks is not in the result.
proc ::wovel::techlef::read_macros {path cells} {
    set tokens [Tokens $path "cell LEF"]
    set n [llength $tokens]
    set out [dict create]
    set i 0
    while {$i < $n} {
        set tok [lindex $tokens $i]
        set line [lindex $tokens $i+1]
        switch -- $tok {
            MACRO {
                set name [lindex $tokens $i+2]
                if {$name eq "" || $name eq ";"} { Error $path $line "MACRO without a name" }
                if {$name in $cells} {
                    lassign [MacroBody $path $tokens [expr {$i + 4}] $name $line] macro i
                    dict set out $name $macro
                } else {
                    set i [SkipBlock $path $tokens [expr {$i + 4}] $name $line "MACRO $name"]
                }
            }
            LAYER - SITE - VIA - VIARULE - NONDEFAULTRULE - ARRAY {
                set i [SkipBlock $path $tokens [expr {$i + 4}] [lindex $tokens $i+2] $line "$tok [lindex $tokens $i+2]"]
            }
            UNITS - PROPERTYDEFINITIONS - SPACING - NOISETABLE - CORRECTIONTABLE - IRDROP - DIELECTRIC {
                set i [SkipBlock $path $tokens [expr {$i + 2}] $tok $line $tok]
            }
            END { break }
            default {
                while {$i < $n && [lindex $tokens $i] ne ";"} { incr i 2 }
                if {$i >= $n} { Error $path $line "statement '$tok' has no ';'" }
                incr i 2
            }
        }
    }
    return $out
}

# Skips PORT ... END or OBS ... END (their statements hold no END); returns the index after END.
proc ::wovel::techlef::SkipGeometry {path tokens i what startline} {
    set n [llength $tokens]
    for {} {$i < $n} {incr i 2} {
        if {[lindex $tokens $i] eq "END"} { return [expr {$i + 2}] }
    }
    Error $path $startline "$what has no END"
}

# One statement from i up to its ';': {words nextindex}.
proc ::wovel::techlef::Statement {path tokens i context} {
    set n [llength $tokens]
    set line [lindex $tokens $i+1]
    set words {}
    while {$i < $n && [lindex $tokens $i] ne ";"} {
        if {[lindex $tokens $i] eq "END" && [llength $words]} {
            Error $path $line "statement '$words' in $context has no ';'"
        }
        lappend words [lindex $tokens $i]
        incr i 2
    }
    if {$i >= $n} { Error $path $line "statement '$words' in $context runs to the end of the file" }
    return [list $words [expr {$i + 2}]]
}

proc ::wovel::techlef::MacroBody {path tokens i name startline} {
    set n [llength $tokens]
    set macro [dict create line $startline class "" size {} pins [dict create]]
    while {$i < $n} {
        set tok [lindex $tokens $i]
        set line [lindex $tokens $i+1]
        switch -- $tok {
            END {
                set end [lindex $tokens $i+2]
                if {$end ne $name} { Error $path $line "MACRO $name closed by 'END $end'" }
                return [list $macro [expr {$i + 4}]]
            }
            PIN {
                set pin [lindex $tokens $i+2]
                if {$pin eq "" || $pin eq ";"} { Error $path $line "PIN without a name in MACRO $name" }
                if {[dict exists $macro pins $pin]} {
                    Error $path $line "PIN $pin of MACRO $name defined twice (first at line [dict get $macro pins $pin line])"
                }
                lassign [PinBody $path $tokens [expr {$i + 4}] $name $pin $line] p i
                dict set macro pins $pin $p
            }
            OBS {
                set i [SkipGeometry $path $tokens [expr {$i + 2}] "OBS of MACRO $name" $line]
            }
            default {
                lassign [Statement $path $tokens $i "MACRO $name"] words i
                switch -- [lindex $words 0] {
                    CLASS { dict set macro class [lrange $words 1 end] }
                    SIZE {
                        if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                            Error $path $line "MACRO $name: SIZE must read 'SIZE W BY H'"
                        }
                        dict set macro size [list [Number $path $line [lindex $words 1] "MACRO $name SIZE"] \
                            [Number $path $line [lindex $words 3] "MACRO $name SIZE"]]
                    }
                }
            }
        }
    }
    Error $path $startline "MACRO $name has no 'END $name'"
}

proc ::wovel::techlef::PinBody {path tokens i macro pin startline} {
    set n [llength $tokens]
    set p [dict create direction "" use "" line $startline]
    while {$i < $n} {
        set tok [lindex $tokens $i]
        set line [lindex $tokens $i+1]
        switch -- $tok {
            END {
                set end [lindex $tokens $i+2]
                if {$end ne $pin} { Error $path $line "PIN $pin of MACRO $macro closed by 'END $end'" }
                return [list $p [expr {$i + 4}]]
            }
            PORT {
                set i [SkipGeometry $path $tokens [expr {$i + 2}] "PORT of PIN $pin in MACRO $macro" $line]
            }
            default {
                lassign [Statement $path $tokens $i "PIN $pin of MACRO $macro"] words i
                switch -- [lindex $words 0] {
                    DIRECTION { dict set p direction [string tolower [lrange $words 1 end]] }
                    USE { dict set p use [string tolower [lindex $words 1]] }
                }
            }
        }
    }
    Error $path $startline "PIN $pin of MACRO $macro has no 'END $pin'"
}
