iserend output common mode and load offset: zero input, 0.8 Vpp and 1.6 Vpp at maximum gain
.include benches/parts.spice
.include cells/iserend.spice

* input peak for zero, about 0.8 Vpp and about 1.6 Vpp into 800 ohm at A*B = 10^4
.param level = 1
.param ipk = {level == 1 ? 0 : (level == 2 ? 50n : 115n)}
.param ienv = {60n*(1 + 100*ipk/400n)**0.25}

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level={ienv}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* device under test, test mode off, receiver current sensed
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
vsense outp sense 0
xload sense outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save v(outp) v(outn) i(vsense) v(vdd)
let errors = vector(3)
let swings = vector(3)
let index = 0
while index < 3
  let setting = index + 1
  alterparam level = $&setting
  reset
  tran 2u 4m

  * common mode and load current over the last two periods
  let common = (v(outp) + v(outn))/2
  let vdiff = v(outp) - v(outn)
  meas tran common_avg avg common from=2m to=4m
  meas tran supply_avg avg v(vdd) from=2m to=4m
  meas tran swing pp vdiff from=2m to=4m
  let errors[index] = 1000*abs(common_avg - supply_avg/2)
  let swings[index] = swing
  if index = 0
    meas tran load avg i(vsense) from=2m to=4m
    let load_ua = 1e6*abs(load)
    set load_text = "$&load_ua"
  end
  let index = index + 1
end
print swings errors
let load_ua = $load_text
let error_mv = vecmax(errors)
print load_ua error_mv
.endc
.end
