iserend function: 60 nA peak at maximum gain into 800 ohm
.include benches/parts.spice
.include cells/iserend.spice

.param ipk = 60n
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
save v(outp) v(outn)
tran 2u 4m
let vdiff = v(outp) - v(outn)
meas tran vout_pp pp vdiff from=3m to=4m
.endc
.end
