iserend gain control: 1 kHz gain over the control range
.include benches/parts.spice
.include cells/iserend.spice

.param fraction = 0

* supply and inputs, zero input
vdd vdd 0 {vdd}
xin iin frontend norton acmag=1
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level=60n
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max*fraction}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save v(outp) v(outn)
let steps = 12
let gains = vector(steps)
let index = 0
while index < steps
  let setting = index/(steps - 1)
  alterparam fraction = $&setting
  reset
  ac lin 1 1k 1k
  let gains[index] = db(abs(v(outp) - v(outn)))
  let index = index + 1
end
let span_db = gains[steps - 1] - gains[0]
let stepsize = vector(steps - 1)
let index = 0
while index < steps - 1
  let stepsize[index] = gains[index + 1] - gains[index]
  let index = index + 1
end
let min_step_db = vecmin(stepsize)
print gains
print span_db min_step_db
.endc
.end
