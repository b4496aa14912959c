# bias_res with wire resistance, for doc/review/bias_res_wiring.sp
kind = "analog"
kit = "sky130"
name = "bias_res_rc"

[library]
cells = ["bias_res"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = ["build/lef/{cell}.lef"]

[[cell]]
name = "bias_res"
parasitics = "rc"
