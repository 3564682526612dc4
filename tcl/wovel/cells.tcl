# The pair check: each cell the benches and a written library use must exist in both libraries
# (hd, hdll) in the three views the project reads (Liberty, transistor netlist, cell LEF), with
# the same pins and the same pin directions. Directions come from the netlist's structure and
# from the LEF; the Liberty's pin set and directions are only checked against them; hdll's CDL
# *.PININFO is cross-checked where given.
namespace eval ::wovel::cells {
    # Caches for one process: family -> full name -> {found 0|1 ...}.
    variable lef_cache [dict create]
    variable pininfo_cache [dict create]
    # Canonical roles: what the views' words mean.
    variable pininfo_role {I input O output B inout P power G ground}
}

# The family's config dict, or an error naming the known libraries.
proc ::wovel::cells::Family {lib} {
    if {![dict exists $::wovel::config::library $lib]} {
        return -code error -errorcode {WOVEL CELLS LIBRARY} \
            "unknown library \"$lib\": known libraries are [join $::wovel::config::families {, }]"
    }
    return [dict get $::wovel::config::library $lib]
}

# Pins of the cell's transistor netlist (::wovel::bench::cell_subckt) with the direction its
# structure gives: dict pin -> role, pins in .subckt order, or "" when the netlist lacks the cell.
#   supply (on a bulk terminal, or named VPWR VGND VPB VNB): power when it touches only pfets,
#     ground when only nfets, else by name (VPWR, VPB power; VGND, VNB ground), else "supply"
#   input: on gate terminals only; output: a non-supply pin on a drain or source;
#   unconnected: on no device.
proc ::wovel::cells::netlist_pins {family cell} {
    if {[catch {::wovel::bench::cell_subckt $family $cell} text opts]} {
        if {[lrange [dict get $opts -errorcode] 0 2] eq {WOVEL BENCH NOCELL}} { return "" }
        return -options $opts $text
    }
    set lines [split $text \n]
    set pins [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    set use [dict create]
    foreach p $pins { dict set use $p [dict create d 0 g 0 s 0 b 0 pfet 0 nfet 0] }
    foreach line [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        lassign $w inst d g s b model
        set kind [expr {[string match -nocase *pfet* $model] ? "pfet" :
                        [string match -nocase *nfet* $model] ? "nfet" : ""}]
        if {$kind eq ""} {
            return -code error -errorcode {WOVEL CELLS NETLIST} \
                "[::wovel::bench::cell_name $family $cell]: device $inst is no MOSFET (model $model)"
        }
        foreach term {d g s b} node [list $d $g $s $b] {
            if {[dict exists $use $node]} {
                dict set use $node $term [expr {[dict get $use $node $term] + 1}]
                dict set use $node $kind 1
            }
        }
    }
    set out [dict create]
    foreach p $pins {
        set u [dict get $use $p]
        if {[dict get $u b] || [string toupper $p] in {VPWR VGND VPB VNB}} {
            if {[dict get $u pfet] && ![dict get $u nfet]} {
                set role power
            } elseif {[dict get $u nfet] && ![dict get $u pfet]} {
                set role ground
            } elseif {[string toupper $p] in {VPWR VPB VGND VNB}} {
                set role [dict get {VPWR power VPB power VGND ground VNB ground} [string toupper $p]]
            } else {
                set role supply
            }
        } elseif {[dict get $u d] || [dict get $u s]} {
            set role output
        } elseif {[dict get $u g]} {
            set role input
        } else {
            set role unconnected
        }
        dict set out $p $role
    }
    return $out
}

# *.PININFO of the cell in the family's CDL netlist: dict pin -> I|O|B|P|G, "" when the netlist is
# no CDL, lacks the cell or gives no PININFO line.
proc ::wovel::cells::pininfo {family cell} {
    variable pininfo_cache
    set lib [Family $family]
    if {[dict get $lib netlist_kind] ne "cdl"} { return "" }
    if {![dict exists $pininfo_cache $family]} {
        set path [::wovel::config::pdk_path [dict get $lib netlist]]
        set f [open $path r]
        set text [read $f]
        close $f
        set map [dict create]
        set current ""
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> current]} continue
            if {$current ne "" && [regexp {^\s*\*\.PININFO\s+(.*)$} $line -> info]} {
                foreach item [regexp -all -inline {\S+} $info] {
                    if {[regexp {^(.+):([IOBPG])$} $item -> pin dir]} { dict set map $current $pin $dir }
                }
                continue
            }
            if {[regexp -nocase {^\s*\.ends} $line]} { set current "" }
        }
        dict set pininfo_cache $family $map
    }
    set full [::wovel::bench::cell_name $family $cell]
    if {[dict exists $pininfo_cache $family $full]} { return [dict get $pininfo_cache $family $full] }
    return ""
}

# LEF macros of CELLS (short names) of the family: full name -> macro dict (techlef read_macros),
# read once per process for all cells asked for so far.
proc ::wovel::cells::lef_macros {family cells} {
    variable lef_cache
    set lib [Family $family]
    set want {}
    foreach c $cells {
        set full [::wovel::bench::cell_name $family $c]
        if {![dict exists $lef_cache $family $full]} { lappend want $full }
    }
    if {[llength $want]} {
        set got [::wovel::techlef::read_macros [::wovel::config::pdk_path [dict get $lib lef]] $want]
        foreach full $want {
            dict set lef_cache $family $full [expr {[dict exists $got $full] ? [list 1 [dict get $got $full]] : {0 {}}}]
        }
    }
    set out [dict create]
    foreach c $cells {
        set full [::wovel::bench::cell_name $family $c]
        lassign [dict get $lef_cache $family $full] found macro
        if {$found} { dict set out $full $macro }
    }
    return $out
}

proc ::wovel::cells::LefRole {pin} {
    switch -- [dict get $pin use] {
        power { return power }
        ground { return ground }
    }
    set d [lindex [dict get $pin direction] 0]
    if {$d eq ""} { return unknown }
    return $d
}

proc ::wovel::cells::LibertyRole {kind d} {
    if {$kind eq "pg"} {
        set t [expr {[dict exists $d pg_type] ? [dict get $d pg_type] : ""}]
        switch -glob -- $t {
            *power - nwell - deepnwell { return power }
            *ground - pwell - deeppwell { return ground }
            default { return supply }
        }
    }
    if {[dict exists $d direction]} { return [dict get $d direction] }
    return unknown
}

# pair_check ?-lib hd|hdll? ?-cells LIST? ?-liberty {FAMILY PATH ...}?
# CELLS are short names (default: config drivers and mapping_cells); -liberty reads the given
# Liberty file for a family instead of the configured one (tests plant faults so). Returns a dict:
#   libraries {..} cells {..} ok 0|1 problems N
#   rows {ROW ...}: one per library and cell: lib cell full liberty netlist lef (1 found, 0 not)
#     pins {PIN {netlist ROLE lef ROLE liberty ROLE ?pininfo I|O|..?} ...} (netlist pin order,
#     then pins only other views have) problems {TEXT ...} notes {TEXT ...}
#   pairs {TEXT ...}: "missing pair: CELL is in hd but not in hdll" (both libraries checked)
proc ::wovel::cells::pair_check {args} {
    set opts [::wovel::options [dict create -lib "" -cells "" -liberty {}] $args {WOVEL CELLS USAGE}]
    set libs [expr {[dict get $opts -lib] eq "" ? $::wovel::config::families : [dict get $opts -lib]}]
    foreach lib $libs { Family $lib }
    dict for {lib path} [dict get $opts -liberty] { Family $lib }
    set cells [dict get $opts -cells]
    if {![llength $cells]} { set cells [concat $::wovel::config::drivers $::wovel::config::mapping_cells] }

    set rows {}
    set present [dict create]
    set total 0
    foreach lib $libs {
        if {[dict exists $opts -liberty $lib]} {
            set fulls {}
            foreach c $cells { lappend fulls [::wovel::bench::cell_name $lib $c] }
            set libcells [::wovel::liberty::read_cells [dict get $opts -liberty $lib] $fulls]
        } else {
            set libcells [::wovel::liberty::family_cells $lib $cells]
        }
        set macros [lef_macros $lib $cells]
        foreach c $cells {
            set row [CheckCell $lib $c $libcells $macros]
            if {[dict get $row liberty] || [dict get $row netlist] || [dict get $row lef]} {
                dict set present $c $lib 1
            }
            incr total [llength [dict get $row problems]]
            lappend rows $row
        }
    }
    set pairs {}
    if {[llength $libs] > 1} {
        foreach c $cells {
            set in {}
            set out {}
            foreach lib $libs {
                if {[dict exists $present $c $lib]} { lappend in $lib } else { lappend out $lib }
            }
            if {[llength $in] && [llength $out]} {
                lappend pairs "missing pair: $c is in [join $in {, }] but not in [join $out {, }]"
            }
        }
    }
    incr total [llength $pairs]
    return [dict create libraries $libs cells $cells ok [expr {$total == 0}] problems $total \
        rows $rows pairs $pairs]
}

proc ::wovel::cells::CheckCell {lib cell libcells macros} {
    set full [::wovel::bench::cell_name $lib $cell]
    set problems {}
    set notes {}
    set net [netlist_pins $lib $cell]
    set hasNet [expr {[dict size $net] > 0}]
    set hasLef [dict exists $macros $full]
    set hasLib [dict exists $libcells $full]
    foreach {has what} [list $hasLib Liberty $hasNet netlist $hasLef LEF] {
        if {!$has} { lappend problems "not in the $what" }
    }
    # Roles per view; pins in netlist order, then the others' extra pins.
    set views [dict create netlist $net lef {} liberty {}]
    if {$hasLef} {
        dict for {p d} [dict get $macros $full pins] { dict set views lef $p [LefRole $d] }
    }
    if {$hasLib} {
        set lc [dict get $libcells $full]
        dict for {p d} [dict get $lc pg_pins] { dict set views liberty $p [LibertyRole pg $d] }
        dict for {p d} [dict get $lc pins] { dict set views liberty $p [LibertyRole pin $d] }
    }
    set info [pininfo $lib $cell]
    set order [dict keys $net]
    foreach v {lef liberty} {
        foreach p [dict keys [dict get $views $v]] { if {$p ni $order} { lappend order $p } }
    }
    set pins [dict create]
    set odd [dict create]
    foreach p $order {
        set entry [dict create]
        foreach v {netlist lef liberty} {
            dict set entry $v [expr {[dict exists $views $v $p] ? [dict get $views $v $p] : ""}]
        }
        if {[dict exists $info $p]} { dict set entry pininfo [dict get $info $p] }
        dict set pins $p $entry
        set n [dict get $entry netlist]
        set l [dict get $entry lef]
        set b [dict get $entry liberty]
        # Presence: a view that has the cell but not this pin.
        foreach {has v label} [list $hasNet $n netlist $hasLef $l LEF $hasLib $b Liberty] {
            if {$has && $v eq ""} { lappend problems "pin $p: not in the $label" }
        }
        if {$n ne "" && $l ne "" && $n ne $l} {
            lappend problems "pin $p: netlist $n, LEF $l"
        }
        if {$b ne ""} {
            foreach {v label} [list $n netlist $l LEF] {
                if {$v ne "" && $v ne $b} { lappend problems "pin $p: Liberty $b, $label $v" }
            }
        }
        if {[dict exists $entry pininfo]} {
            set pi [dict get $::wovel::cells::pininfo_role [dict get $entry pininfo]]
            if {$n in {power ground supply}} {
                # The kit's CDL marks supplies I: a convention of its writer, noted, not failed.
                if {$pi ni {power ground}} { dict lappend odd [dict get $entry pininfo] $p }
            } elseif {$n ne "" && $pi ne $n} {
                lappend problems "pin $p: CDL PININFO [dict get $entry pininfo], netlist $n"
            }
        }
    }
    foreach p [dict keys $info] {
        if {![dict exists $pins $p]} { lappend problems "pin $p: only in the CDL PININFO" }
    }
    dict for {mark list} $odd {
        lappend notes "CDL PININFO marks supply pins $mark: [join $list {, }]"
    }
    return [dict create lib $lib cell $cell full $full liberty $hasLib netlist $hasNet lef $hasLef \
        pins $pins problems $problems notes $notes]
}

# Text table of a pair_check result.
proc ::wovel::cells::report_text {res} {
    set out [format "%-5s %-10s %-7s %-7s %-4s %s\n" lib cell liberty netlist lef "pins (netlist/LEF/Liberty direction)"]
    set short {input in output out inout io power pwr ground gnd supply sup unconnected nc unknown ?}
    foreach row [dict get $res rows] {
        set pins {}
        dict for {p e} [dict get $row pins] {
            set vs {}
            foreach v {netlist lef liberty} {
                set r [dict get $e $v]
                lappend vs [expr {$r eq "" ? "-" : [dict exists $short $r] ? [dict get $short $r] : $r}]
            }
            lassign $vs a b c
            lappend pins [expr {$a eq $b && $b eq $c ? "$p:$a" : "$p:[join $vs /]"}]
        }
        set yn {0 no 1 yes}
        append out [format "%-5s %-10s %-7s %-7s %-4s %s\n" [dict get $row lib] [dict get $row cell] \
            [dict get $yn [dict get $row liberty]] [dict get $yn [dict get $row netlist]] \
            [dict get $yn [dict get $row lef]] [join $pins]]
    }
    foreach row [dict get $res rows] {
        foreach p [dict get $row problems] { append out "MISMATCH [dict get $row lib] [dict get $row cell]: $p\n" }
    }
    foreach p [dict get $res pairs] { append out "MISSING $p\n" }
    # One line per library and note, naming the cells it holds for.
    set notes [dict create]
    foreach row [dict get $res rows] {
        foreach p [dict get $row notes] { dict lappend notes [list [dict get $row lib] $p] [dict get $row cell] }
    }
    dict for {key list} $notes {
        lassign $key lib text
        append out "note $lib ([join $list {, }]): $text\n"
    }
    if {[dict get $res ok]} {
        append out "pair check: ok ([llength [dict get $res cells]] cells, [join [dict get $res libraries] {, }])\n"
    } else {
        append out "pair check: [dict get $res problems] problem(s)\n"
    }
    return $out
}

# JSON of a pair_check result (tcllib json::write).
proc ::wovel::cells::report_json {res} {
    package require json::write
    ::json::write indented 1
    ::json::write aligned 0
    set S ::json::write::string
    set strings {{list} { set o {}; foreach x $list { lappend o [::json::write::string $x] }; ::json::write array {*}$o }}
    set rows {}
    foreach row [dict get $res rows] {
        set pins {}
        dict for {p e} [dict get $row pins] {
            set fields {}
            dict for {k v} $e { lappend fields $k [$S $v] }
            lappend pins $p [::json::write object {*}$fields]
        }
        lappend rows [::json::write object lib [$S [dict get $row lib]] cell [$S [dict get $row cell]] \
            full [$S [dict get $row full]] liberty [expr {[dict get $row liberty] ? "true" : "false"}] \
            netlist [expr {[dict get $row netlist] ? "true" : "false"}] \
            lef [expr {[dict get $row lef] ? "true" : "false"}] \
            pins [::json::write object {*}$pins] \
            problems [apply $strings [dict get $row problems]] notes [apply $strings [dict get $row notes]]]
    }
    return [::json::write object ok [expr {[dict get $res ok] ? "true" : "false"}] \
        problems [dict get $res problems] libraries [apply $strings [dict get $res libraries]] \
        cells [apply $strings [dict get $res cells]] rows [::json::write array {*}$rows] \
        pairs [apply $strings [dict get $res pairs]]]
}
