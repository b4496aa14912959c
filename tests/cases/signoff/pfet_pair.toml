# The PMOS load pair in its n-well, built by tests/build.test
kind = "analog"
kit = "sky130"
name = "pfet_pair"

[library]
cells = ["pfet_pair"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
