iserend model check: 1 kHz gain over the control range and the response at maximum gain
.include benches/parts.spice
.include cells/iserend.spice

.param fraction = 1

* supply and inputs, zero input
vdd vdd 0 {vdd}
xin iin frontend norton acmag=1
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level=60n
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max*fraction}

* device under test, transistors or the model, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
vsense outp sense 0
xload sense outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save v(outp) v(outn) i(vsense)

* gain at twelve settings from zero to maximum
let steps = 12
let gains = vector(steps)
let index = 0
while index < steps
  let setting = index/(steps - 1)
  alterparam fraction = $&setting
  reset
  ac lin 1 1k 1k
  let gains[index] = db(abs(v(outp) - v(outn)))
  let gain = gains[index]
  echo "data gain $&index $&setting $&gain"
  let index = index + 1
end

* response at maximum gain
alterparam fraction = 1
reset
ac dec 40 100 1meg
let receiver_db = db(abs(i(vsense)))
meas ac reference find receiver_db at=1k
let edge = reference - 3
meas ac f3db when receiver_db=edge fall=1
let f3db_khz = f3db/1000
echo "data pole $&f3db_khz"
.endc
.end
