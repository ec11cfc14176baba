package ifneeded lysq 0.1 [list source [file join $dir lysq.tcl]]
