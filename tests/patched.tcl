# Planted code faults: a patch from tests/patches/ applied to a scratch copy of the project, never
# a switch of the product. Each patch file opens with lines that say it is a deliberate test bug
# (patch ignores text before the first ---). The copy holds what the product runs (bin, tcl,
# decks, sta, ext with its built objects, copied with their times so that make rebuilds only
# what the patch touches); the test then runs the copy's code in a child tclsh and reads what it
# prints.
namespace eval ::patched {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

# The first lines of a patch file, which must say what the deliberate bug is.
proc ::patched::header {name} {
    variable here
    set text [::wovel::read_file [file join $here patches $name.patch]]
    set head [string range $text 0 [expr {[string first "\n--- " "\n$text"] - 1}]]
    return $head
}

# Copy the project to DEST (made fresh), apply tests/patches/NAME.patch to it (exactly: no fuzz),
# rebuild the extension when the patch touches ext/. Returns DEST; an error names what failed.
# A patched build of the extension is kept in a cache folder (WOVEL_PATCHED_CACHE, else the
# system's temporary folder) under a key of the patch text and every product file's path, size
# and time: another test run on the same checkout (the missing-input runs of CI) copies it
# instead of compiling again; a changed source or patch makes a new key.
proc ::patched::copy {name dest} {
    variable here
    variable root
    set patch [file join $here patches $name.patch]
    if {![file readable $patch]} { error "no patch $patch" }
    if {![string match -nocase "*deliberate test bug*" [header $name]]} {
        error "$patch does not open with a line saying it is a deliberate test bug"
    }
    project $dest
    if {[catch {exec patch -p1 --fuzz=0 --no-backup-if-mismatch -d $dest -i $patch} out]} {
        error "$patch does not apply to the project: $out"
    }
    if {[regexp -line {^\+\+\+ b/ext/} [::wovel::read_file $patch]]} {
        set cached [file join [CacheDir] [CacheKey $patch]]
        if {[file isdirectory $cached]} {
            file delete -force [file join $dest ext]
            exec cp -pR $cached [file join $dest ext]
        } else {
            if {[catch {exec make -C [file join $dest ext] 2>@1} out]} { error "the patched extension does not build: $out" }
            # Into the cache through a temporary name: a run stopped half-way leaves no entry.
            set tmp $cached.tmp[pid]
            file delete -force $tmp
            exec cp -pR [file join $dest ext] $tmp
            catch {file rename $tmp $cached}
            file delete -force $tmp
        }
    }
    return $dest
}

# A fresh unpatched copy of what the product runs at DEST (made fresh); returns DEST. A test
# that plants input files in the copy's tests/cases runs the product's own code on them.
proc ::patched::project {dest} {
    variable root
    file delete -force $dest
    file mkdir $dest
    foreach d {bin tcl decks sta ext} {
        # cp -p keeps the times: make sees the copied objects as newer than their sources.
        exec cp -pR [file join $root $d] $dest
    }
    return $dest
}

proc ::patched::CacheDir {} {
    if {[info exists ::env(WOVEL_PATCHED_CACHE)] && $::env(WOVEL_PATCHED_CACHE) ne ""} {
        set d $::env(WOVEL_PATCHED_CACHE)
    } else {
        set d [file join [::wovel::bench::TempDir] wovel_patched_cache]
    }
    file mkdir $d
    return $d
}

# The cache key of PATCH on this checkout's product files.
proc ::patched::CacheKey {patch} {
    variable root
    package require md5
    set parts [list [::wovel::read_file $patch]]
    foreach d {bin tcl decks sta ext} {
        foreach f [lsort [exec find [file join $root $d] -type f]] {
            file stat $f st
            lappend parts $f $st(size) $st(mtime)
        }
    }
    return "[file rootname [file tail $patch]]_[string tolower [md5::md5 -hex [join $parts \n]]]"
}

# Run SCRIPT (Tcl text) in a child tclsh on the copy DEST's package; returns what the last line
# of its stdout holds (the script ends with `puts [list ...]`). Progress lines of the child go to
# its stderr, which is dropped unless the child fails.
proc ::patched::run {dest script} {
    set f [file join $dest run_[pid]_[clock microseconds].tcl]
    ::wovel::write_file $f "package require wovel\n$script\n"
    set saved [expr {[info exists ::env(TCLLIBPATH)] ? $::env(TCLLIBPATH) : ""}]
    set ::env(TCLLIBPATH) [list [file join $dest tcl] [file join $dest ext]]
    try {
        set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    } finally {
        set ::env(TCLLIBPATH) $saved
    }
    if {$rc} { error "the patched copy's run failed: $out" }
    return [lindex [split [string trimright $out \n] \n] end]
}
