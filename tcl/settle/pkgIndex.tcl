package ifneeded schooner::settle 1.0 [list source [file join $dir settle.tcl]]
