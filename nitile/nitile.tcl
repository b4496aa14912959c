namespace eval nitile {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {spec pattern tilers place ring netlist route} {
    source [file join $nitile::home $part.tcl]
}

# The views need Magic's commands, so plain tclsh goes without them
if {[info commands getcell] ne ""} {
    source [file join $nitile::home views.tcl]
}

package provide nitile 0.1
