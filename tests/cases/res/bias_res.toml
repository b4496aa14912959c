# bias_res alone, built by tests/res.test
kind = "analog"
kit = "sky130"
name = "bias_res"

[library]
cells = ["bias_res"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
