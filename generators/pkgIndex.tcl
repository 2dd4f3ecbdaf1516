package ifneeded tunrung 0.1 [list source [file join $dir tunrung.tcl]]
