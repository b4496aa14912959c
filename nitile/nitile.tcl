namespace eval nitile {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {spec pattern tilers ring netlist} {
    source [file join $nitile::home $part.tcl]
}

# The placer, router and views need Magic's commands.
if {[info commands getcell] ne ""} {
    foreach part {place route views} {
        source [file join $nitile::home $part.tcl]
    }
}

package provide nitile 0.1
