package ifneeded schooner::loop 1.0 [list source [file join $dir loop.tcl]]
