# Run inside Magic: NITILE_SPEC names the spec, NITILE_BUILD the output
# folder (default build). Exits 1 with every error when the spec fails.
lappend auto_path [file dirname [file normalize [info script]]]
package require nitile

set root [pwd]
set spec_path $env(NITILE_SPEC)
set build [expr {[info exists env(NITILE_BUILD)] ? $env(NITILE_BUILD) : "build"}]
set cell [file rootname [file tail $spec_path]]

# Without its rc file Magic starts on its own minimal tech and writes
# empty views, so a wrong PDK_ROOT must stop the build here.
if {[tech name] ne "sky130A"} {
    puts stderr "nitile: $cell: Magic runs tech [tech name], not sky130A"
    exit 1
}

if {[catch {
    set leaves [nitile::spec::read_leaves leaves/leaves.tcl]
    set spec [nitile::spec::evaluate $spec_path]
} message]} {
    puts stderr "spec error: spec: $message"
    exit 1
}
set errors [nitile::spec::check $spec $leaves leaves]
if {[llength $errors]} {
    puts stderr [nitile::spec::format_errors $errors]
    exit 1
}

if {[catch {
    set placement [nitile::place::plan $spec $leaves]
    set routing [nitile::route::plan $spec $leaves $placement]
    set netlist [nitile::netlist::subcircuit $cell $spec $leaves $spec_path]

    path search [concat leaves [path search]]
    snap internal
    load $cell -silent
    select top cell
    erase *
    nitile::place::draw $placement
    nitile::route::draw $routing
    property FIXED_BBOX [join [dict get $placement bbox]]
    nitile::views::write $cell $netlist $build
} message]} {
    puts stderr "nitile: $cell: $message"
    exit 1
}
puts "nitile: built $cell"
exit 0
