iserend distortion: THD at 1 kHz and 0.8 Vpp differential
.include benches/parts.spice
.include cells/iserend.spice

* load and the three gain points for it
.param rload = 800
.param small = {rload > 1000}
.param only = 0
.param step = 1
.param point = {only > 0 ? only : step}
.param again = {point == 1 ? (small ? 0.5 : 1) : (point == 2 ? (small ? 2.4 : 9) : (small ? 11 : 83))}
.param ipk = {point == 1 ? (small ? 1.33u : 5u) : (point == 2 ? (small ? 278n : 556n) : 60n)}
.param ienv = {60n*(1 + again*ipk/400n)**0.25}
.param vcset = {vc27_max + ut27/kappa*ln(again/100)}

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level={ienv}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vcset}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r={rload}
xpads outp outn 0 output_pads
ctpin tpin 0 5p

* flag for a run of one point
vsingle single 0 {only}

.control
set num_threads=1
set specwindow=none
save v(outp) v(outn) v(single)
let worst = 0
let points = vector(3)
let index = 0
while index < 3
  let setting = index + 1
  alterparam step = $&setting
  reset
  tran 0.9765625u 4m 3.0009765625m

  * stop after one point when the row names it
  if v(single)[0] > 0
    let index = 2
  end
  let vdiff = v(outp) - v(outn)
  linearize vdiff
  fft vdiff
  let magnitude = abs(vdiff)
  let harmonics = magnitude[2,10]
  let distortion = 100*sqrt(mean(harmonics*harmonics)*length(harmonics))/magnitude[1]
  let points[index] = distortion
  if distortion > worst
    let worst = distortion
  end
  let index = index + 1
end
print points
let thd_pct = worst
print thd_pct
.endc
.end
