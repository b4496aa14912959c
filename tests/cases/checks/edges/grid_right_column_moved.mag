magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3660 5100
<< metal1 >>
rect 0 3720 120 3840
use nfet_rf  u_r0_c0 leaves
timestamp 0
transform 1 0 120 0 1 2820
box 0 0 540 900
use nfet_rf  u_r0_c1
timestamp 0
transform 1 0 660 0 1 2820
box 0 0 540 900
use nfet_rf  u_r0_c2
timestamp 0
transform 1 0 1200 0 1 2820
box 0 0 540 900
use nfet_rf  u_r0_c3
timestamp 0
transform 1 0 1741 0 1 2820
box 0 0 540 900
use nfet_rf  u_r1_c0
timestamp 0
transform 1 0 120 0 1 1920
box 0 0 540 900
use nfet_rf  u_r1_c1
timestamp 0
transform 1 0 660 0 1 1920
box 0 0 540 900
use nfet_rf  u_r1_c2
timestamp 0
transform 1 0 1200 0 1 1920
box 0 0 540 900
use nfet_rf  u_r1_c3
timestamp 0
transform 1 0 1741 0 1 1920
box 0 0 540 900
use nfet_rf  u_r2_c0
timestamp 0
transform 1 0 120 0 1 1020
box 0 0 540 900
use nfet_rf  u_r2_c1
timestamp 0
transform 1 0 660 0 1 1020
box 0 0 540 900
use nfet_rf  u_r2_c2
timestamp 0
transform 1 0 1200 0 1 1020
box 0 0 540 900
use nfet_rf  u_r2_c3
timestamp 0
transform 1 0 1741 0 1 1020
box 0 0 540 900
use nfet_rf  u_r3_c0
timestamp 0
transform 1 0 120 0 1 120
box 0 0 540 900
use nfet_rf  u_r3_c1
timestamp 0
transform 1 0 660 0 1 120
box 0 0 540 900
use nfet_rf  u_r3_c2
timestamp 0
transform 1 0 1200 0 1 120
box 0 0 540 900
use nfet_rf  u_r3_c3
timestamp 0
transform 1 0 1741 0 1 120
box 0 0 540 900
use ring_corner  ring_c0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 120 120
use ring_corner  ring_c1
timestamp 0
transform 1 0 2280 0 1 0
box 0 0 120 120
use ring_corner  ring_c2
timestamp 0
transform 1 0 0 0 1 3720
box 0 0 120 120
use ring_corner  ring_c3
timestamp 0
transform 1 0 2280 0 1 3720
box 0 0 120 120
<< labels >>
flabel metal1 0 1860 60 1920 0 FreeSans 0 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1200 1920
<< end >>
