* op: core current with the LO running, gm and R_L at the operating point

.include fixture.inc

VSP sp 0 0
VSN sn 0 0

* differential probe current for R_L, AC only
IPROBE ifp ifn dc 0 ac 1

* test current into VBRF, and IF holds that only the gm sweep connects
IVBRF 0 vbrf dc 0
VHOLDP holdp 0 0
VHOLDN holdn 0 0
RHOLDP holdp ifp 1e15
RHOLDN holdn ifn 1e15

.control
set num_threads=1

* LO at its common mode
op
let ifp_v = v(ifp)
let ifn_v = v(ifn)
set ifp_hold = $&ifp_v
set ifn_hold = $&ifn_v
let ifcm_v = (v(ifp) + v(ifn)) / 2
let vbrf_v = v(vbrf)
let vlob_v = v(xdut.vlob)
let quad_vds_v = ifcm_v - (v(xdut.dp) + v(xdut.dn)) / 2
print ifcm_v vbrf_v vlob_v quad_vds_v

* R_L a side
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

* gm a side. IVBRF moves both gates with VBRF, and the test current
* returns through the replica, so VDD and the holds carry 2 gm dV. The IF
* pins are held at their operating point for this sweep only. Left free,
* the IF common mode falls as the gm current rises and pulls VLOB and the
* gm drains down with it, and gm reads about 30 % low at tt. With the IF
* pinned ngspice needs gmin stepping at every point, which is harmless.
alter vholdp dc = $ifp_hold
alter vholdn dc = $ifn_hold
alter rholdp resistance = 1m
alter rholdn resistance = 1m
save i(vdd) i(vholdp) i(vholdn) v(vbrf)
dc IVBRF -4u 4u 4u
let isupply = i(vdd) + i(vholdp) + i(vholdn)
let gm_ms = -1e3 * (isupply[2] - isupply[0]) / (2 * (v(vbrf)[2] - v(vbrf)[0]))
print gm_ms
.endc

.end
