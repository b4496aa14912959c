* bias_res as extracted with wire resistance: resistance of each side and capacitance at GP, tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/signoff/bias_res_rc/netlists/bias_res.spice
.option temp=27

X1 gp vbrf 0 gn bias_res
VP gp 0 dc 10m ac 1
VN gn 0 dc -10m
VB vbrf 0 dc 0

.control
set num_threads=1

* differential drive, VBRF held as the virtual ground
op
let r_p = v(gp) / -i(VP)
let r_n = v(gn) / -i(VN)
print r_p r_n

* GP alone against VBRF, GN left at 0 V
alter VN dc=0
op
let r_gp_vbrf = v(gp) / -i(VP)
print r_gp_vbrf

* everything that GP sees at 2.45 GHz, with GN and VBRF at AC ground
ac lin 1 2.45e9 2.45e9
let c_gp_ff = imag(-i(VP)) / (2 * pi * real(frequency)) * 1e15
print c_gp_ff
.endc
.end
