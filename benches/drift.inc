* VLOB drift across the bench window: the mean of VLOB over the window's
* second half less its mean over the first half, as a magnitude in mV. The
* bench saves v(xdut.vlob) and includes this right after its tran, while
* the transient is still the current plot.
.control
let dstart = time[0]
let dend = time[length(time) - 1]
let dmid = (dstart + dend) / 2
meas tran vlob_first avg v(xdut.vlob) from=$&dstart to=$&dmid
meas tran vlob_second avg v(xdut.vlob) from=$&dmid to=$&dend
let vlob_drift_mv = abs(vlob_second - vlob_first) * 1e3
print vlob_drift_mv
.endc
