package ifneeded bitsiz 0.1 [list source [file join $dir bitsiz.tcl]]
