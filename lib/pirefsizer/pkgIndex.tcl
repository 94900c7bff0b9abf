package ifneeded pirefsizer 0.1 [list source [file join $dir pirefsizer.tcl]]
