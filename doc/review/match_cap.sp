* match_cap: series capacitance, series resistance and shunt capacitance of each side at 5.5 GHz
* Run from the project root after signoff has extracted the cell into
* build/signoff/match_cap (see doc/match_cap.md):
*   ngspice -b doc/review/match_cap.sp
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/signoff/match_cap/netlists/match_cap.spice

* schematic: the four units of one side, driven against ground
XS1 s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS2 s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS3 s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS4 s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VS s 0 dc 0 ac 1

* extracted cell (pins bp ap bn an VSS), one copy for each driven pin; the
* other pins sit at ground through 0 V sources that read their current
XBP bp1 ap1 bn1 an1 0 match_cap
VBP1 bp1 0 dc 0 ac 1
VAP1 ap1 0 0
VBN1 bn1 0 0
VAN1 an1 0 0
XAP bp2 ap2 bn2 an2 0 match_cap
VBP2 bp2 0 0
VAP2 ap2 0 dc 0 ac 1
VBN2 bn2 0 0
VAN2 an2 0 0
XBN bp3 ap3 bn3 an3 0 match_cap
VBP3 bp3 0 0
VAP3 ap3 0 0
VBN3 bn3 0 dc 0 ac 1
VAN3 an3 0 0
XAN bp4 ap4 bn4 an4 0 match_cap
VBP4 bp4 0 0
VAP4 ap4 0 0
VBN4 bn4 0 0
VAN4 an4 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 5.5e9 5.5e9
let omega = 2 * pi * real(frequency)
let fF = 1e15 / omega

* series element of each side from the current that reaches the far pin
let z_schematic = -1 / i(vs)
let z_p = 1 / i(vap1)
let z_n = 1 / i(van3)
let c_schematic_fF = -fF / imag(z_schematic)
let r_schematic_ohm = real(z_schematic)
let c_p_fF = -fF / imag(z_p)
let r_p_ohm = real(z_p)
let c_n_fF = -fF / imag(z_n)
let r_n_ohm = real(z_n)

* shunt capacitance of each pin to everything but its own series partner
let shunt_bp_fF = -imag(i(vbp1) + i(vap1)) * fF
let shunt_ap_fF = -imag(i(vap2) + i(vbp2)) * fF
let shunt_bn_fF = -imag(i(vbn3) + i(van3)) * fF
let shunt_an_fF = -imag(i(van4) + i(vbn4)) * fF
let ap_to_bn_fF = imag(i(vbn2)) * fF
let an_to_bp_fF = imag(i(vbp4)) * fF

print c_schematic_fF r_schematic_ohm c_p_fF r_p_ohm c_n_fF r_n_ohm
print shunt_bp_fF shunt_ap_fF shunt_bn_fF shunt_an_fF ap_to_bn_fF an_to_bp_fF
.endc
.end
