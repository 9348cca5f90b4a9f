iserend quiescent current: zero input, maximum gain, test mode off
.include benches/parts.spice
.include cells/iserend.spice

* supply and inputs, zero input
vdd vdd 0 {vdd}
xin iin frontend norton
vfrontend frontend 0 {vdd/2}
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
save i(vdd)
tran 10u 6m
meas tran supply avg i(vdd) from=5m to=6m
let supply_ua = -supply*1e6
print supply_ua
.endc
.end
