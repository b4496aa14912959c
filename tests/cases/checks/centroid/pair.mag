magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_rf  u_r0_c0
timestamp 0
transform 1 0 120 0 1 120
box 0 0 540 900
use nfet_rf  u_r0_c1
timestamp 0
transform 1 0 660 0 1 120
box 0 0 540 900
use nfet_rf  u_r0_c2
timestamp 0
transform 1 0 1200 0 1 120
box 0 0 540 900
use nfet_rf  u_r0_c3
timestamp 0
transform 1 0 1740 0 1 120
box 0 0 540 900
use nfet_rf  u_r0_c4
timestamp 0
transform 1 0 2280 0 1 120
box 0 0 540 900
use nfet_rf  u_r0_c5
timestamp 0
transform 1 0 2820 0 1 120
box 0 0 540 900
<< end >>
