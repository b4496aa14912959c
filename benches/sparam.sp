* sparam: differential S11 of the input match, 2.4 to 2.5 GHz, band switch off

.include fixture.inc

* A port source drives its node through its own z0, so the ports sit on
* RFP and RFN and the fixture's RSP and RSN hang open at sp and sn.
VP1 rfp 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfn 0 dc 0 ac 1 portnum 2 z0 50

* differential test current into the gates, AC only
IGATE gn gp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* the row
sp lin 101 2.4e9 2.5e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let s11_max_db = vecmax(db(sdd11))
print s11_max_db

* 1.5 to 3.5 GHz for the scikit-rf cross-check
sp lin 201 1.5e9 3.5e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let s11_db = db(sdd11)
let s11_min_db = vecmin(s11_db)
let atmin = s11_db le s11_min_db
let s11_min_ghz = mean(atmin * real(frequency)) / mean(atmin) / 1e9
print s11_min_db s11_min_ghz
let sdd11_re = real(sdd11)
let sdd11_im = imag(sdd11)
wrdata sdd11.txt sdd11_re sdd11_im

* Differential gate impedance over the same sweep: the current into each
* gate's network is the test current plus what arrives through L2.
alter vp1 ac = 0
alter vp2 ac = 0
alter igate ac = 1
ac lin 201 1.5e9 3.5e9
let igp = 1 + i(l2p)
let ign = -1 + i(l2n)
let zgate = (v(gp) - v(gn)) / ((igp - ign) / 2)
let zgate_re = real(zgate)
let zgate_im = imag(zgate)
wrdata zgate.txt zgate_re zgate_im
.endc

.end
