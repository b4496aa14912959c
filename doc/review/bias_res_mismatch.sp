* bias_res: mismatch of the two sides at tt_mm, 27 C, 200 samples
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.option temp=27

XRP1 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRP2 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRP3 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRP4 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRP5 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRP6 gp vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN1 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN2 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN3 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN4 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN5 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11
XRN6 gn vbrf 0 sky130_fd_pr__res_high_po_5p73 L=4.11

* differential drive, VBRF held as the virtual ground it is
VP gp 0 dc 10m
VN gn 0 dc -10m
VB vbrf 0 dc 0

.control
set num_threads=1
let runs = 200
let side = vector(runs)
let difference = vector(runs)
let k = 0
while k < runs
  setseed $&k
  reset
  op
  let side[k] = v(gp) / -i(VP)
  let difference[k] = side[k] - v(gn) / -i(VN)
  let k = k + 1
end
let mean_side = mean(side)
let sigma_side = sqrt(mean((side - mean_side) * (side - mean_side)))
let sigma_difference = sqrt(mean(difference * difference))
print mean_side sigma_side sigma_difference
.endc
.end
