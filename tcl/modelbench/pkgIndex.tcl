package ifneeded schooner::modelbench 1.0 [list source [file join $dir modelbench.tcl]]
