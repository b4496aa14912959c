# match_cap alone, built by tests/mim.test in a scratch copy
kind = "analog"
kit = "sky130"
name = "match_cap"

[library]
cells = ["match_cap"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
