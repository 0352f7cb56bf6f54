package ifneeded schooner::loopmodel 1.0 [list source [file join $dir loopmodel.tcl]]
