package ifneeded kuntrim 0.1 [list source [file join $dir kuntrim.tcl]]
