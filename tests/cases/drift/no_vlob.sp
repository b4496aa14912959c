* benches/drift.inc on a probe whose VLOB net is named otherwise

.include params.inc

.subckt probe out
BLOB vsrc 0 v = 1.3 + ramp_mv * 1e-3 * (time - 100n) / 100n
+ + tone_mv * 1e-3 * sin(2 * 3.141592653589793 * tone_bin * 10e6 * (time - 100n))
RLOB vsrc out 1k
.ends

XDUT out probe
RLOAD out 0 1k

.control
set num_threads=1
save v(out) v(xdut.vlob)
tran 12.20703125p 200n 100n 10p
.endc

.include drift.inc

.end
