* twotone: input IP3 per tone, tones at fLO + 30 and fLO + 40 MHz

.include fixture.inc

* -20 dBm a tone available from the 100 ohm differential source, at least
* 20 dB below the IIP3 it reads. Any gain drift left in the window leaks
* the tones into the IM3 bins 1:1 with the input, so the tones are no
* weaker than that rule allows.
.param ptone = -20
.param atone = {sqrt(800*1e-3*pwr(10, ptone/10))}
VSP1 sp sp2 sin(0 {atone/2} {flo + 30e6})
VSP2 sp2 0 sin(0 {atone/2} {flo + 40e6})
VSN1 sn sn2 sin(0 {-atone/2} {flo + 30e6})
VSN2 sn2 0 sin(0 {-atone/2} {flo + 40e6})

.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.vlob)
tran 12.20703125p 200n 100n 10p
let sif = v(ifp) - v(ifn)
set fftvecs = ( sif )
.endc

.include drift.inc
.include window.inc

.control
* available power a tone from its differential EMF A: A^2 / (8 x 100 ohm)
let atone = 2 * @vsp1[sin][1]
let ptone = 10 * log10(atone^2 / 0.8)
* fundamentals on bins 3 and 4, IM3 on 2 (2 f1 - f2) and 5 (2 f2 - f1)
let iip3_low = ptone + db(mag(wsif[3]) / mag(wsif[2])) / 2
let iip3_high = ptone + db(mag(wsif[4]) / mag(wsif[5])) / 2
let iip3_dbm = iip3_low
if iip3_high < iip3_low
  let iip3_dbm = iip3_high
end
print ptone iip3_low iip3_high iip3_dbm
.endc

.end
