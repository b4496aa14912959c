* bias_res: resistance of each side at tt, 27 C, six res_high_po_5p73 segments of L = 4.11 um in parallel
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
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
VP gp 0 dc 10m ac 1
VN gn 0 dc -10m ac 1 180
VB vbrf 0 dc 0

.control
set num_threads=1
op
let r_p = v(gp) / -i(VP)
let r_n = v(gn) / -i(VN)
print r_p r_n

* substrate capacitance of the segments at the centre of each band
foreach f 2.45G 5.5G
  ac lin 1 $f $f
  let z_p = v(gp) / -i(VP)
  print frequency real(z_p) imag(z_p)
end
.endc
.end
