* sparam5: differential S11 of the input match, 5.15 to 5.85 GHz, band switch on

.include fixture.inc

* The ports sit on RFP and RFN, as in sparam.sp.
VP1 rfp 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfn 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
* BAND high, and the inductors' series R for Q = 8 at 5.5 GHz
alterparam band_on = 1
alterparam f0 = 5.5e9
reset
op
let band_v = v(band)
let r1_ohm = @r1p[r]
print band_v r1_ohm
sp lin 141 5.15e9 5.85e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let s11_db = db(sdd11)
let s11_max_db = vecmax(s11_db)
print s11_max_db
.endc

.end
