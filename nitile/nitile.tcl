namespace eval nitile {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {spec pattern tilers place ring netlist route} {
    source [file join $nitile::home $part.tcl]
}

# Only the drawing procedures and the views need Magic's commands.
if {[info commands getcell] ne ""} {
    foreach part {views} {
        source [file join $nitile::home $part.tcl]
    }
}

package provide nitile 0.1
