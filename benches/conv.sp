* conv: conversion gain and sign, one tone at fLO + 10 MHz

.include fixture.inc

* -30 dBm available from the 100 ohm differential source
.param prf = -30
.param arf = {sqrt(800*1e-3*pwr(10, prf/10))}
.param frf = {flo + 10e6}
VSP sp 0 sin(0 {arf/2} {frf})
VSN sn 0 sin(0 {-arf/2} {frf})

.control
set num_threads=1
* 100 ns settling, then a 100 ns window of 2^13 points (bins of 10 MHz)
save v(ifp) v(ifn) v(xdut.vlob) v(sp) v(sn) v(rfp) v(rfn) v(gp) v(gn) v(lop) v(lon)
tran 12.20703125p 200n 100n 10p
let sif = v(ifp) - v(ifn)
let semf = v(sp) - v(sn)
let srf = v(rfp) - v(rfn)
let sgate = v(gp) - v(gn)
let slo = v(lop) - v(lon)
set fftvecs = ( sif semf srf sgate slo )
.endc

.include drift.inc
.include window.inc

.control
* IF on bin 1, LO on bin 245, RF on bin 246
let gain_db = db(mag(wsif[1]) / mag(wsrf[246]))
let core_gain_db = db(mag(wsif[1]) / mag(wsgate[246]))
let gain_sign = cos(ph(wsif[1]) - ph(wsgate[246]) + ph(wslo[245]))
print gain_db core_gain_db gain_sign

* IF tone over half the source EMF, what a matched input would see
let gain_avail_db = db(mag(wsif[1]) / (mag(wsemf[246]) / 2))
print gain_avail_db
.endc

.end
