* headroom: time below vdsat of the LO quad and M1 with the LO running, MPL saturation margin

.include ../../benches/fixture.inc

* the conv tone, -30 dBm available at fLO + 10 MHz
.param prf = -30
.param arf = {sqrt(800*1e-3*pwr(10, prf/10))}
.param frf = {flo + 10e6}
VSP sp 0 sin(0 {arf/2} {frf})
VSN sn 0 sin(0 {-arf/2} {frf})

* ngspice cannot address a device parameter when the instance name holds
* brackets (xmpl[0]), so one finger of MPL is copied here and sees MPL's
* gate and drain through unity VCVSs, which load neither net. check.py
* holds the copy to the real fingers at the operating point.
XMPLSENSE mpl_drain mpl_gate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
EMPLD mpl_drain 0 xdut.vlob 0 1
EMPLG mpl_gate 0 xdut.vdac 0 1

.csparam lo_freq = {flo}

.control
set num_threads=1

* operating point, LO at its common mode
op
show m.xdut.xmpl[0].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[1].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[2].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[3].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[4].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[5].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[6].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[7].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xdut.xmpl[8].msky130_fd_pr__pfet_01v8 : vds vdsat id
show m.xmplsense.msky130_fd_pr__pfet_01v8 : vds vdsat id

* quad, one finger a device
let quad_vds_op = 1e9
foreach device 3 4 5 6
  let quad_m{$device}_vds_op = abs(@m.xdut.xq.xm{$device}_1.msky130_fd_pr__nfet_01v8[vds])
  let quad_m{$device}_vdsat_op = abs(@m.xdut.xq.xm{$device}_1.msky130_fd_pr__nfet_01v8[vdsat])
  print quad_m{$device}_vds_op quad_m{$device}_vdsat_op
  let value = quad_m{$device}_vds_op
  if value lt quad_vds_op
    let quad_vds_op = value
  end
end
print quad_vds_op

* M3 against its nodes. The difference is the drop on the kit's drain and
* source resistances (rsh nrd, rsh nrs), which BSIM4 puts outside [vds].
let quad_m3_id_op = abs(@m.xdut.xq.xm3_1.msky130_fd_pr__nfet_01v8[id])
let quad_m3_nodes_op = abs(v(ifn) - v(xdut.dp))
let quad_m3_series_ohm_op = (quad_m3_nodes_op - quad_m3_vds_op) / quad_m3_id_op

* vgs - vth against vdsat. BSIM4 takes the lower terminal as the source for
* vth and vdsat but gives [vgs] from the drawn source, so a reversed device
* needs vgd in place of vgs.
let vds = @m.xdut.xq.xm3_1.msky130_fd_pr__nfet_01v8[vds]
let vgs = @m.xdut.xq.xm3_1.msky130_fd_pr__nfet_01v8[vgs]
let quad_m3_vov_op = vgs - vds * (vds lt 0) - @m.xdut.xq.xm3_1.msky130_fd_pr__nfet_01v8[vth]
print quad_m3_id_op quad_m3_nodes_op quad_m3_series_ohm_op
print quad_m3_vov_op

* gm pair
let gm_vds_op = abs(@m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[vds])
let gm_vdsat_op = abs(@m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[vdsat])
print gm_vds_op gm_vdsat_op

* MPL, nine equal fingers
let mpl_vds_op = abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[vds])
let mpl_vdsat_op = abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[vdsat])
let mpl_margin_op_mv = 1e3 * (mpl_vds_op - mpl_vdsat_op)
let mpl_current_op_ua = 9e6 * abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[id])
let mpl_nodes_op = v(vdd) - v(xdut.vlob)
let vlob_op = v(xdut.vlob)
let ifcm_op = (v(ifp) + v(ifn)) / 2
print mpl_vds_op mpl_vdsat_op mpl_margin_op_mv mpl_current_op_ua mpl_nodes_op vlob_op ifcm_op

* LO running: conv's settling and window
set quad = ( m3 m4 m5 m6 )
set probes = ( )
foreach device $quad
  foreach param id vds vdsat
    set probes = ( $probes @m.xdut.xq.x{$device}_1.msky130_fd_pr__nfet_01v8[{$param}] )
  end
  set probes = ( $probes @m.xdut.xq.x{$device}_12.msky130_fd_pr__nfet_01v8[id] )
end
foreach param id vds vdsat
  set probes = ( $probes @m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[{$param}] )
  set probes = ( $probes @m.xmplsense.msky130_fd_pr__pfet_01v8[{$param}] )
end
save $probes v(ifp) v(ifn) v(xdut.dp) v(xdut.vlob) v(mpl_drain)

* conv's run, saved from 20 ps early: the first point saved is the first
* step past tstart, and the grid below must start inside the saved points
tran 12.20703125p 200n 99.98n 10p
set rawplot = $curplot

* window of whole LO periods from 100 ns to 200 ns
let window_periods = 100n * lo_freq
if abs(window_periods - floor(window_periods + 0.5)) gt 1e-6
  echo headroom: 100 ns is not a whole number of LO periods
  quit 1
end
let first_saved = time[0]
if first_saved gt 100n
  echo headroom: the saved points start after 100 ns
  quit 1
end

* magnitudes, so that a quad drawn with drain and source swapped reads the same
foreach device $quad
  let {$device}_id = abs(@m.xdut.xq.x{$device}_1.msky130_fd_pr__nfet_01v8[id])
  let {$device}_vds = abs(@m.xdut.xq.x{$device}_1.msky130_fd_pr__nfet_01v8[vds])
  let {$device}_vdsat = abs(@m.xdut.xq.x{$device}_1.msky130_fd_pr__nfet_01v8[vdsat])
  let {$device}_last_id = abs(@m.xdut.xq.x{$device}_12.msky130_fd_pr__nfet_01v8[id])
  let {$device}_reversed = @m.xdut.xq.x{$device}_1.msky130_fd_pr__nfet_01v8[vds] lt 0
end
let m1_id = abs(@m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[id])
let m1_vds = abs(@m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[vds])
let m1_vdsat = abs(@m.xdut.xgm.xm1_1.msky130_fd_pr__nfet_01v8[vdsat])
let mpl_id = abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[id])
let mpl_vds = abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[vds])
let mpl_vdsat = abs(@m.xmplsense.msky130_fd_pr__pfet_01v8[vdsat])
let m3_nodes = abs(v(ifn) - v(xdut.dp))
let vlob = v(xdut.vlob)
let ifcm = (v(ifp) + v(ifn)) / 2
let drain_copy_error = v(mpl_drain) - v(xdut.vlob)

* Every finger of a quad device shares its nets on the schematic, so the
* first finger stands for the device. The last finger must agree.
foreach device $quad
  let spread = vecmax(abs({$device}_id - {$device}_last_id)) / vecmax({$device}_id)
  if spread gt 1e-6
    echo headroom: the fingers of $device do not carry equal currents
    quit 1
  end
end
if vecmax(abs(drain_copy_error)) gt 1u
  echo headroom: the MPL copy does not follow VLOB
  quit 1
end

* 1 ps grid over the window, straight lines between the simulator's points
set fitvecs = ( m3_id m3_vds m3_vdsat m3_reversed m4_id m4_vds m4_vdsat m4_reversed )
set fitvecs = ( $fitvecs m5_id m5_vds m5_vdsat m5_reversed m6_id m6_vds m6_vdsat m6_reversed )
set fitvecs = ( $fitvecs m1_id m1_vds m1_vdsat mpl_id mpl_vds mpl_vdsat m3_nodes vlob ifcm )
setplot new
let grid_time = 100n + 1p * vector(100000)
setscale grid_time
set polydegree = 1
foreach vec $fitvecs
  let {$vec} = interpolate({$rawplot}.{$vec})
end

* Conduction is |id| above a share of its own peak over the window. Each
* fraction is of the conduction time at that threshold. The charge share
* (drain charge that flows below vdsat) needs no threshold.
let quad_below_vdsat = 0
let quad_below_vdsat_30 = 0
let quad_charge_below_vdsat = 0
let quad_conducting = 1
let quad_vds_min = 1e9
let quad_reversed = 0
foreach device $quad
  let peak = vecmax({$device}_id)
  if peak lt 1u
    echo headroom: $device carries no current in the window
    quit 1
  end
  let below = {$device}_vds lt {$device}_vdsat
  let on = {$device}_id gt 0.1 * peak
  let on_30 = {$device}_id gt 0.3 * peak
  let quad_{$device}_conducting = mean(on)
  let quad_{$device}_below_vdsat = mean(on * below) / mean(on)
  let quad_{$device}_below_vdsat_30 = mean(on_30 * below) / mean(on_30)
  let quad_{$device}_charge_below_vdsat = mean({$device}_id * below) / mean({$device}_id)
  let quad_{$device}_vds_min = vecmin({$device}_vds + 1e9 * (1 - on))
  let quad_{$device}_reversed = mean(on * {$device}_reversed) / mean(on)
  print quad_{$device}_conducting quad_{$device}_below_vdsat quad_{$device}_below_vdsat_30
  print quad_{$device}_charge_below_vdsat quad_{$device}_vds_min
  let value = quad_{$device}_below_vdsat
  if value gt quad_below_vdsat
    let quad_below_vdsat = value
  end
  let value = quad_{$device}_below_vdsat_30
  if value gt quad_below_vdsat_30
    let quad_below_vdsat_30 = value
  end
  let value = quad_{$device}_charge_below_vdsat
  if value gt quad_charge_below_vdsat
    let quad_charge_below_vdsat = value
  end
  let value = quad_{$device}_conducting
  if value lt quad_conducting
    let quad_conducting = value
  end
  let value = quad_{$device}_vds_min
  if value lt quad_vds_min
    let quad_vds_min = value
  end
  let value = quad_{$device}_reversed
  if value gt quad_reversed
    let quad_reversed = value
  end
end
print quad_below_vdsat quad_below_vdsat_30 quad_charge_below_vdsat quad_conducting quad_vds_min quad_reversed

* M3 against its nodes while it carries at least 30 % of its peak
let on_30 = m3_id gt 0.3 * vecmax(m3_id)
let series = (m3_nodes - m3_vds) / (m3_id + 1m * (1 - on_30))
let quad_m3_series_ohm_lo = mean(on_30 * series) / mean(on_30)
let quad_m3_series_ohm_low = vecmin(series + 1e9 * (1 - on_30))
let quad_m3_series_ohm_high = vecmax(series - 1e9 * (1 - on_30))
print quad_m3_series_ohm_lo quad_m3_series_ohm_low quad_m3_series_ohm_high

* gm pair
let peak = vecmax(m1_id)
if peak lt 1u
  echo headroom: M1 carries no current in the window
  quit 1
end
let on = m1_id gt 0.1 * peak
let gm_conducting = mean(on)
let gm_below_vdsat = mean(on * (m1_vds lt m1_vdsat)) / mean(on)
let gm_vds_min = vecmin(m1_vds)
print gm_conducting gm_below_vdsat gm_vds_min

* MPL
if vecmax(mpl_id) lt 100n
  echo headroom: the MPL copy carries no current
  quit 1
end
let mpl_margin = 1e3 * (mpl_vds - mpl_vdsat)
let mpl_margin_lo_mv = mean(mpl_margin)
let mpl_margin_lo_min_mv = vecmin(mpl_margin)
let mpl_current_lo_ua = 9e6 * mean(mpl_id)
let mpl_vds_lo = mean(mpl_vds)
let mpl_vdsat_lo = mean(mpl_vdsat)
let vlob_lo = mean(vlob)
let ifcm_lo = mean(ifcm)
print mpl_vds_lo mpl_vdsat_lo mpl_margin_lo_mv mpl_margin_lo_min_mv mpl_current_lo_ua vlob_lo ifcm_lo
.endc

.end
