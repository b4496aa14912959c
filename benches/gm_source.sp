* gm_source: gm_pair's current at the operating point's pin voltages

* VBRF and the gm drains of op at tt (commit 427a0e3)
.param vgate = 0.8097
.param vdrain = 0.665

VG gate 0 {vgate}
VDP dp 0 {vdrain}
VDN dn 0 {vdrain}
VSS vss 0 0
XDUT dp gate vss dn gate gm_pair

.control
set num_threads=1
op
let pair_ma = -1e3 * (i(vdp) + i(vdn))
print pair_ma
.endc

.end
