iserend swing: differential Vpp at 10% THD into 800 ohm, maximum gain
.include benches/parts.spice
.include cells/iserend.spice

.param ipk = 100n
.param ienv = {60n*(1 + 100*ipk/400n)**0.25}

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level={ienv}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
set specwindow=none
save v(outp) v(outn)

* bisect the input peak for 10% THD, a fixed count of steps
let low = 40e-9
let high = 400e-9
let low_thd = 0
let high_thd = 100
let low_vpp = 0
let high_vpp = 0
let step = 0
while step < 8
  let trial = sqrt(low*high)
  alterparam ipk = $&trial
  reset
  tran 0.9765625u 4m 3.0009765625m
  let vdiff = v(outp) - v(outn)
  let span = vecmax(vdiff) - vecmin(vdiff)
  set span_text = "$&span"
  linearize vdiff
  fft vdiff
  let magnitude = abs(vdiff)
  let harmonics = magnitude[2,10]
  let distortion = 100*sqrt(mean(harmonics*harmonics)*length(harmonics))/magnitude[1]
  if distortion < 10
    let low = trial
    let low_thd = distortion
    let low_vpp = $span_text
  else
    let high = trial
    let high_thd = distortion
    let high_vpp = $span_text
  end
  let step = step + 1
end

* interpolate the swing to exactly 10%
if low_vpp = 0
  echo swing: THD was 10% or more at every trial, so no swing was measured
  let vpp_diff = 0
else
if high_vpp = 0
  echo swing: THD stayed under 10% up to the top of the search
  let vpp_diff = low_vpp
else
  let vpp_diff = low_vpp + (high_vpp - low_vpp)*(10 - low_thd)/(high_thd - low_thd)
end
end
print low high low_thd high_thd vpp_diff
.endc
.end
