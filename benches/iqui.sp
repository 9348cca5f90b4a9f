iserend IQUI test pin: sequencer in the run, IENV stepped in the IQUI slot at two gains
.include benches/parts.spice
.include cells/iserend.spice
.include tb/sequencer_cosim.spice

.param vc_low = {vc27_max + ut27/kappa*ln(0.1)}

* supply
vdd vdd 0 {vdd}

* envelope, three levels in each IQUI slot, measured at the pin
ienv 0 envsrc pwl(0 80n 130u 80n 131u 140n 235u 140n 236u 250n 1400u 250n 1401u 85n
+ 1610u 85n 1611u 150n 1715u 150n 1716u 275n)
renv envsrc 0 100Meg
cenv envsrc 0 1p
venv envsrc ienv 0

* gain: maximum, then about A = 10 for the second pass
bvc vptat 0 v = {vc27_max}*(temper + 273.15)/300.15
vvc vcs vptat pwl(0 0 1400u 0 1401u {vc_low - vc27_max})
rvc vcs vc 10k
xbias ibias 0 norton level={ibias_nom}
xin iin frontend norton
vfrontend frontend 0 {vdd/2}

* tester: 100 kHz clock, reset, test enable, 50 ohm drivers with 20 ns edges
vclk clk_drive 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_drive clk 50
cclk clk 0 2p
vrst rst_drive 0 pwl(0 0 12u 0 12.02u {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 2p
vtest test_drive 0 pwl(0 0 22u 0 22.02u {vdd} 1400u {vdd} 1400.02u 0 1502u 0 1502.02u {vdd})
rtest test_drive test_en 50
ctest test_en 0 2p
xsequencer clk rst_n test_en sel0 sel1 sel2 sel3 done vdd 0 sequencer_cosim
cdone done 0 20f

* device under test in test mode, pin forced at VDD/2 through 1 kohm
xdut iin ienv ibias vc outp outn tpin sel0 sel1 sel2 sel3 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 20p
rtester tpin forced 1k
vtester forced 0 {vdd/2}

.control
set num_threads=1
save i(vtester) i(venv) v(sel0) v(sel2) v(vdd)
tran 1u 2.5m

* read the pin and the envelope at the end of each step
meas tran pin1 avg i(vtester) from=105u to=125u
meas tran pin2 avg i(vtester) from=210u to=230u
meas tran pin3 avg i(vtester) from=315u to=340u
meas tran gain_high avg i(vtester) from=900u to=980u
meas tran pin4 avg i(vtester) from=1585u to=1605u
meas tran pin5 avg i(vtester) from=1690u to=1710u
meas tran pin6 avg i(vtester) from=1795u to=1820u
meas tran gain_low avg i(vtester) from=2380u to=2460u
meas tran env1 avg i(venv) from=105u to=125u
meas tran env2 avg i(venv) from=210u to=230u
meas tran env3 avg i(venv) from=315u to=340u
meas tran env4 avg i(venv) from=1585u to=1605u
meas tran env5 avg i(venv) from=1690u to=1710u
meas tran env6 avg i(venv) from=1795u to=1820u
meas tran slot_iqui avg v(sel0) from=105u to=340u
meas tran slot_igain avg v(sel2) from=900u to=980u
meas tran vdd_level avg v(vdd) from=900u to=980u

* compare with IENV^2/IGAIN, the pin current flowing into the tester
let read = vector(6)
let read[0] = pin1
let read[1] = pin2
let read[2] = pin3
let read[3] = pin4
let read[4] = pin5
let read[5] = pin6
let envelope = vector(6)
let envelope[0] = env1
let envelope[1] = env2
let envelope[2] = env3
let envelope[3] = env4
let envelope[4] = env5
let envelope[5] = env6
let igain = vector(6)
let igain[0] = gain_high
let igain[1] = gain_high
let igain[2] = gain_high
let igain[3] = gain_low
let igain[4] = gain_low
let igain[5] = gain_low
let expected = envelope*envelope/igain
let errors = 100*abs(read - expected)/expected
let error_pct = vecmax(errors)

* fail the figure when the sequencer did not select the slots read
if slot_iqui < 0.6*vdd_level
  echo iqui: IQUI was not selected while it was read
  let error_pct = 1000
end
if slot_igain < 0.6*vdd_level
  echo iqui: IGAIN was not selected while it was read
  let error_pct = 1000
end
print error_pct
.endc
.end
