magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -630 -630 1830 2550
<< metal1 >>
rect 0 1860 60 1920
use nfet_rf  u_r0_c0 leaves
timestamp 0
transform 1 0 60 0 1 1410
box 0 0 270 450
use nfet_rf  u_r0_c1
timestamp 0
transform 1 0 330 0 1 1410
box 0 0 270 450
use nfet_rf  u_r0_c3
timestamp 0
transform 1 0 870 0 1 1410
box 0 0 270 450
use nfet_rf  u_r1_c0
timestamp 0
transform 1 0 60 0 1 960
box 0 0 270 450
use nfet_rf  u_r1_c1
timestamp 0
transform 1 0 330 0 1 960
box 0 0 270 450
use nfet_rf  u_r1_c2
timestamp 0
transform 1 0 600 0 1 960
box 0 0 270 450
use nfet_rf  u_r1_c3
timestamp 0
transform 1 0 870 0 1 960
box 0 0 270 450
use nfet_rf  u_r2_c0
timestamp 0
transform 1 0 60 0 1 510
box 0 0 270 450
use nfet_rf  u_r2_c1
timestamp 0
transform 1 0 330 0 1 510
box 0 0 270 450
use nfet_rf  u_r2_c2
timestamp 0
transform 1 0 600 0 1 510
box 0 0 270 450
use nfet_rf  u_r2_c3
timestamp 0
transform 1 0 870 0 1 510
box 0 0 270 450
use nfet_rf  u_r3_c0
timestamp 0
transform 1 0 60 0 1 60
box 0 0 270 450
use nfet_rf  u_r3_c1
timestamp 0
transform 1 0 330 0 1 60
box 0 0 270 450
use nfet_rf  u_r3_c2
timestamp 0
transform 1 0 600 0 1 60
box 0 0 270 450
use nfet_rf  u_r3_c3
timestamp 0
transform 1 0 870 0 1 60
box 0 0 270 450
use ring_corner  ring_c0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 60 60
use ring_corner  ring_c1
timestamp 0
transform 1 0 1140 0 1 0
box 0 0 60 60
use ring_corner  ring_c2
timestamp 0
transform 1 0 0 0 1 1860
box 0 0 60 60
use ring_corner  ring_c3
timestamp 0
transform 1 0 1140 0 1 1860
box 0 0 60 60
<< labels >>
flabel metal1 0 1860 60 1920 0 FreeSans 0 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1200 1920
<< end >>
