# The long-channel leaves of the mirrors, each in a small array, built by
# tests/build.test
kind = "analog"
kit = "sky130"
name = "long_leaves"

[library]
cells = ["leaf_nfet_l1", "leaf_pfet_l0p3", "leaf_pfet_l0p5"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
