magic
tech sky130A
timestamp 0
use nfet_rf  u_r0_c0
timestamp 0
transform 1 0 60 0 1 60
box 0 0 270 450
<< end >>
