package ifneeded schooner::bench 1.0 [list source [file join $dir bench.tcl]]
