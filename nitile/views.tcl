namespace eval nitile::views {}

# Magic: writes the edit cell's .mag, GDS and LEF and the reference netlist
# into a scratch folder, then renames each into build/, so that a failed
# run leaves no partial view behind.
proc nitile::views::write {cell netlist build} {
    set scratch [file join $build .scratch_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    foreach folder {mag gds lef netlist} {
        file mkdir [file join $build $folder]
    }

    gds write [file join $scratch $cell.gds]
    lef write [file join $scratch $cell.lef]
    # save renames the cell after its path, so it comes last
    save [file join $scratch $cell]
    set channel [open [file join $scratch $cell.spice] w]
    puts -nonewline $channel $netlist
    close $channel

    foreach {name folder} [list $cell.mag mag $cell.gds gds $cell.lef lef $cell.spice netlist] {
        set from [file join $scratch $name]
        if {![file exists $from] || [file size $from] == 0} {
            file delete -force $scratch
            error "Magic wrote no $name"
        }
        file rename -force $from [file join $build $folder $name]
    }
    file delete -force $scratch
}
