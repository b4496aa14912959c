* band_switch: DC on-resistance of MSP from rfp to ap, and off-state capacitance at rfp
* Reads the netlist that signoff extracts with parasitics = "rc", after
*   signoff run tests/cases/signoff/band_switch_rc.toml --only pex
* from the project root: build/signoff/band_switch_rc/netlists/band_switch.spice
* Run it from the root with ngspice -b doc/review/band_switch_ron.sp
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/signoff/band_switch_rc/netlists/band_switch.spice
.option temp=27

* schematic: 36 fingers of W = 3 um (W = 108 um, as specs/band_switch.tcl
* tiles it), six groups of six
.subckt six d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
XF2 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
XF3 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
XF4 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
XF5 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
XF6 d g s b sky130_fd_pr__nfet_01v8 W=3 L=0.15
.ends six
XS1 ds band 0 0 six
XS2 ds band 0 0 six
XS3 ds band 0 0 six
XS4 ds band 0 0 six
XS5 ds band 0 0 six
XS6 ds band 0 0 six
VDS ds 0 dc 0

* extracted cell (pins rfp band ap VSS rfn an); ap, VSS, rfn and an at 0 V,
* the current into ap read by VAP
X1 rfp band sa 0 0 0 band_switch
VRF rfp 0 dc 0 ac 1
VAP sa 0 dc 0
VBAND band 0 dc 1.8

.control
set num_threads=1

* Ron as the I-V slope over +-4 mV, as the sizing study takes it
dc VDS -4m 4m 8m
let ron_schematic_ohm = 8m / (i(VDS)[0] - i(VDS)[1])
print ron_schematic_ohm
dc VRF -4m 4m 8m
let ron_extracted_ohm = 8m / (i(VRF)[0] - i(VRF)[1])
print ron_extracted_ohm

* BAND low: all capacitance at rfp, and the part that reaches ap
alter VBAND dc=0
ac lin 1 2.45e9 2.45e9
let omega = 2 * pi * real(frequency)
let c_rfp_off_ff = imag(-i(VRF)) / omega * 1e15
let c_series_off_ff = imag(i(VAP)) / omega * 1e15
print c_rfp_off_ff c_series_off_ff
.endc
.end
