package ifneeded yards 0.1 [list source [file join $dir yards.tcl]]
