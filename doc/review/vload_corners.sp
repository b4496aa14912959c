* VLOAD device at a fixed gate voltage: pfet_01v8 W = 20 um, L = 0.5 um, VSG = 1.3 V, VSD = 0.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
XM1 drain gate source source sky130_fd_pr__pfet_01v8 W=20 L=0.5
VS source 0 1.8
VG gate 0 0.5
VD drain 0 1.0
.control
set num_threads=1
op
let isd_ua = i(VD) * 1e6
print isd_ua
.endc
.end
