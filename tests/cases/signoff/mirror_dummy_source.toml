# The mirror with its sources on the dummy net and no ring, built by tests/build.test
kind = "analog"
kit = "sky130"
name = "mirror_dummy_source"

[library]
cells = ["mirror_dummy_source"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
