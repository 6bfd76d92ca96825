package ifneeded hoya 0.1 [list source [file join $dir hoya.tcl]]
