* bench FFT window on ideal sources

* 1 V tones with a -40 dBc product one bin above each, on the IF bins 1
* and 2 and on the LO and RF bins 245 and 246
VIF if ifb sin(0 1 10e6 0 0 30)
VIFP ifb 0 sin(0 10m 20e6)
VRF rf rfb sin(0 1 2.45e9 0 0 -45)
VRFP rfb 0 sin(0 10m 2.46e9)
RIF if 0 1k
RRF rf 0 1k

.control
set num_threads=1
* the transient of conv and twotone, at 10 ps steps
tran 12.20703125p 200n 100n 10p
let sif = v(if)
let srf = v(rf)
set fftvecs = ( sif srf )
.endc

.include window.inc

.control
* a sine of phase p reads p - 90 degrees
let if_tone_db = db(mag(wsif[1]))
let if_product_dbc = db(mag(wsif[2]) / mag(wsif[1]))
let if_phase_deg = ph(wsif[1]) * 180 / pi
let rf_tone_db = db(mag(wsrf[245]))
let rf_product_dbc = db(mag(wsrf[246]) / mag(wsrf[245]))
let rf_phase_deg = ph(wsrf[245]) * 180 / pi
print if_tone_db if_product_dbc if_phase_deg rf_tone_db rf_product_dbc rf_phase_deg
.endc

.end
