iserend stability: small steps of input, envelope, gain and common-mode current
.include benches/parts.spice
.include cells/iserend.spice

* case 1 to 4 at IENV = 60 nA, 5 to 8 at 357 nA (the 5 uA envelope)
.param case = 1
.param kind = {case > 4 ? case - 4 : case}
.param ienv = {case > 4 ? 357n : 60n}
.param iin_step = {kind == 1 ? 3n : 0}
.param ienv_step = {kind == 2 ? 0.05*ienv : 0}
.param vc_step = {kind == 3 ? 2m : 0}
.param cm_step = {kind == 4 ? 1u : 0}

* supply and inputs, a 3 nA input offset so the gain step shows
vdd vdd 0 {vdd}
iin frontend iin dc 3n pwl(0 3n 200u 3n 201u {3n + iin_step})
rin iin frontend 100Meg
cin iin frontend 1p
vfrontend frontend 0 {vdd/2}
ienv 0 ienv dc {ienv} pwl(0 {ienv} 200u {ienv} 201u {ienv + ienv_step})
renv ienv 0 100Meg
cenv ienv 0 1p
xbias ibias 0 norton level={ibias_nom}
bvc vptat 0 v = {vc27_max}*(temper + 273.15)/300.15
vvc vs vptat dc 0 pwl(0 0 200u 0 201u {vc_step})
rvc vs vc 10k

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

* common-mode disturbance into both terminals
icmp 0 outp dc 0 pwl(0 0 200u 0 201u {cm_step})
icmn 0 outn dc 0 pwl(0 0 200u 0 201u {cm_step})

.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(xdut.xos.vctrl)
let worst = 0
let results = vector(8)
let index = 0
while index < 8
  let setting = index + 1
  alterparam case = $&setting
  reset
  tran 1u 2.2m
  let kind = index - 4*floor(index/4)
  if kind = 0
    let response = v(outp) - v(outn)
  end
  if kind = 1
    let response = -i(vdd)
  end
  if kind = 2
    let response = v(outp) - v(outn)
  end
  if kind = 3
    let response = v(xdut.xos.vctrl)
  end
  meas tran before find response at=199u
  meas tran after avg response from=2m to=2.2m
  meas tran highest max response from=200u to=2.2m
  meas tran lowest min response from=200u to=2.2m
  let change = after - before
  if change > 0
    let overshoot = 100*(highest - after)/change
  else
    let overshoot = 100*(lowest - after)/change
  end
  let results[index] = overshoot
  if overshoot > worst
    let worst = overshoot
  end
  let index = index + 1
end
print results
let overshoot_pct = worst
print overshoot_pct
.endc
.end
