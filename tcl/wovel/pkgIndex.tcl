package ifneeded wovel 0.1 [list source [file join $dir wovel.tcl]]
