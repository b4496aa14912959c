# band_switch with wire resistance, for doc/review/band_switch_ron.sp
kind = "analog"
kit = "sky130"
name = "band_switch_rc"

[library]
cells = ["band_switch"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
parasitics = "rc"
