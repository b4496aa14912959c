# xschem setup for netlisting rxfe and the cell symbols in batch

# NITILE_BUILD names the build folder as it does for nitile/build.tcl
if {[info exists env(NITILE_BUILD)]} {
    set nitile_build $env(NITILE_BUILD)
} else {
    set nitile_build build
}

# The kit's own xschemrc is not sourced because it opens a TCP listener on a
# fixed port, which parallel runs would contend for.
set XSCHEM_LIBRARY_PATH $XSCHEM_SHAREDIR/xschem_library
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file normalize [file join $nitile_build sym]]

set top_is_subckt 1
