iserend start-up: supply ramp from 0 to VDD in 100 us with the inputs present
.include benches/parts.spice
.include cells/iserend.spice

.param ramp = 1

* supply ramp and inputs, zero signal
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 100u {vdd})
xin iin frontend norton
vfrontend frontend 0 pwl(0 {vdd*(1 - ramp)/2} 100u {vdd/2})
xenv ienv 0 norton level=60n
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save v(outp) v(outn) v(vdd) i(vdd)

* take the operating point's supply current, with the supply on from the start
alterparam ramp = 0
reset
tran 10u 6m
meas tran supply_reference avg i(vdd) from=5m to=6m
let reference = -supply_reference
set reference_text = "$&reference"

* ramp the supply from zero
alterparam ramp = 1
reset
tran 5u 12m uic
let common = (v(outp) + v(outn))/2
let supply = -i(vdd)
meas tran common_end avg common from=11.5m to=12m
meas tran supply_end avg supply from=11.5m to=12m

* last time outside 10 mV of the final common mode or 5% of the final current
* The run goes past the 10 ms limit, so a string that never settles reads over it.
let outside = (abs(common - common_end) gt 10m) + (abs(supply - supply_end) gt 0.05*supply_end)
let late = time*(outside gt 0)
let settle_ms = vecmax(late)*1000

* check that the end state is the operating point
let reference = $reference_text
let half = vecmax(v(vdd))/2
let common_error_mv = 1000*abs(common_end - half)
let supply_error_pct = 100*abs(supply_end/reference - 1)
print common_error_mv supply_error_pct
if common_error_mv > 25
  echo "startup: the output common mode ends away from VDD/2, so the figure reads past the run"
  let settle_ms = 13
end
if supply_error_pct > 10
  echo "startup: the supply current ends away from the operating point's, so the figure reads past the run"
  let settle_ms = 13
end
print settle_ms
.endc
.end
