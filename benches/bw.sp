iserend bandwidth: receiver current at maximum gain into 800 ohm
.include benches/parts.spice
.include cells/iserend.spice

* supply and inputs, zero input
vdd vdd 0 {vdd}
xin iin frontend norton acmag=1
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level=60n
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
vsense outp sense 0
xload sense outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save i(vsense)
ac dec 40 100 1meg
let receiver_db = db(abs(i(vsense)))
meas ac reference find receiver_db at=1k
let edge = reference - 3
meas ac f3db when receiver_db=edge fall=1
let f3db_khz = f3db/1000
print f3db_khz

* write the response for the datasheet curve
set wr_singlescale
set wr_vecnames
wrdata response.txt receiver_db
.endc
.end
