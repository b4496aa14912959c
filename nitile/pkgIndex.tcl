package ifneeded nitile 0.1 [list source [file join $dir nitile.tcl]]
