* Coherent window for the bench FFT. The bench runs tran with tstep =
* window / 2^k and tstart at the window's start, and names in fftvecs the
* vectors to transform, as the simulator's points left them. Here they are
* put on the tstep grid by cubic interpolation. linearize would join the
* points with straight lines, which reads a 2.45 GHz tone 0.017 dB low from
* 10 ps steps, where the cubic loses less than 0.0001 dB. ngspice's fft
* would zero-pad the 2^k + 1 grid points and apply a Hanning window, so the
* closing point is dropped and specwindow is none. Each wNAME in the
* spectrum plot then holds bin k at k / window.
.control
set specwindow=none
set wsource = $curplot
linearize $fftvecs
set polydegree = 3
foreach vec $fftvecs
  let {$vec} = interpolate({$wsource}.{$vec})
end
let wlast = length(time) - 2
let wtime = time[0,$&wlast]
set wvecs = ( )
foreach vec $fftvecs
  let w{$vec} = {$vec}[0,$&wlast]
  set wvecs = ( $wvecs w{$vec} )
end
setscale wtime
let wbits = log(length(wtime)) / log(2)
if abs(wbits - floor(wbits + 0.5)) > 1e-6
  echo window: the window is no power of two long
  quit 1
end
let wspan = length(wtime) * (wtime[1] - wtime[0])
if abs(wspan / 100n - 1) > 1e-6
  echo window: the window is not 100 ns long
  quit 1
end
fft $wvecs
.endc
