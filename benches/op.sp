* op: core current with the LO running, gm and R_L at the operating point

.include fixture.inc

VSP sp 0 0
VSN sn 0 0

* differential probe current for R_L, AC only
IPROBE ifp ifn dc 0 ac 1

.control
set num_threads=1

* LO at its common mode: gm of M1 (24 fingers in gm_pair) and R_L a side
op
let gm_a = 0
let id_a = 0
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let gm_a = gm_a + @m.xdut.xgm.xm1_{$finger}.msky130_fd_pr__nfet_01v8[gm]
  let id_a = id_a + @m.xdut.xgm.xm1_{$finger}.msky130_fd_pr__nfet_01v8[id]
end
let gm_ms = 1e3 * gm_a
let m1_ma = 1e3 * id_a
let ifcm_v = (v(ifp) + v(ifn)) / 2
let vbrf_v = v(vbrf)
let vlob_v = v(xdut.vlob)
let quad_vds_v = ifcm_v - (v(xdut.dp) + v(xdut.dn)) / 2
print gm_ms m1_ma ifcm_v vbrf_v vlob_v quad_vds_v
ac lin 1 1k 1k
let rout_ohm = mag(v(ifp) - v(ifn)) / 2
print rout_ohm

* core current: mean into VDD and IBIAS over a 100 ns window. The mean
* settles faster than the tones of conv and twotone: after 30 ns it reads
* 0.11 % below the mean after 300 ns at tt, so this bench waits 30 ns.
save i(vdd)
tran 12.20703125p 130n 30n 10p
linearize i(vdd)
let wlast = length(time) - 2
let idd = i(vdd)[0,$&wlast]
let core_ma = 1e3 * (@ibias[dc] - mean(idd))
print core_ma
.endc

.end
