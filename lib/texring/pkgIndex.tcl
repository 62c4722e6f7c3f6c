package ifneeded texring 0.1 [list source [file join $dir texring.tcl]]
