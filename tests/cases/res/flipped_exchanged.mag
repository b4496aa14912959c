magic
tech sky130A
magscale 1 2
timestamp 0
use res_hipo  u_r0_c0
timestamp 0
transform 1 0 0 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r0_c1
timestamp 0
transform 1 0 1400 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r0_c2
timestamp 0
transform 1 0 2800 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r0_c3
timestamp 0
transform 1 0 4200 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r0_c4
timestamp 0
transform 1 0 5600 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r0_c5
timestamp 0
transform 1 0 7000 0 -1 5880
box 0 0 1400 1960
use res_hipo  u_r1_c0
timestamp 0
transform 1 0 0 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r1_c1
timestamp 0
transform 1 0 1400 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r1_c2
timestamp 0
transform 1 0 2800 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r1_c3
timestamp 0
transform 1 0 4200 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r1_c4
timestamp 0
transform 1 0 5600 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r1_c5
timestamp 0
transform 1 0 7000 0 -1 3920
box 0 0 1400 1960
use res_hipo  u_r2_c0
timestamp 0
transform 1 0 0 0 -1 1960
box 0 0 1400 1960
use res_hipo  u_r2_c1
timestamp 0
transform 1 0 1400 0 -1 1960
box 0 0 1400 1960
use res_hipo  u_r2_c2
timestamp 0
transform 1 0 2800 0 -1 1960
box 0 0 1400 1960
use res_hipo  u_r2_c3
timestamp 0
transform 1 0 4200 0 -1 1960
box 0 0 1400 1960
use res_hipo  u_r2_c4
timestamp 0
transform 1 0 5600 0 -1 1960
box 0 0 1400 1960
use res_hipo  u_r2_c5
timestamp 0
transform 1 0 7000 0 -1 1960
box 0 0 1400 1960
<< end >>
