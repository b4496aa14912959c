magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_rf  u_r1_c1
timestamp 0
transform 1 0 660 0 1 3720
box 0 0 540 900
use nfet_rf  u_r1_c2
timestamp 0
transform 1 0 1200 0 1 3720
box 0 0 540 900
use nfet_rf  u_r2_c1
timestamp 0
transform 1 0 660 0 1 2820
box 0 0 540 900
use nfet_rf  u_r2_c2
timestamp 0
transform 1 0 1200 0 1 2820
box 0 0 540 900
use nfet_rf  u_r3_c1
timestamp 0
transform 1 0 660 0 1 1920
box 0 0 540 900
use nfet_rf  u_r3_c2
timestamp 0
transform 1 0 1200 0 1 1920
box 0 0 540 900
use nfet_rf  u_r4_c1
timestamp 0
transform 1 0 660 0 1 1020
box 0 0 540 900
use nfet_rf  u_r4_c2
timestamp 0
transform 1 0 1200 0 1 1020
box 0 0 540 900
<< end >>
