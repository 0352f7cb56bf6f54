package ifneeded schooner::blocks 1.0 [list source [file join $dir blocks.tcl]]
