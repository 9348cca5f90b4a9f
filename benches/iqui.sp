iserend IQUI test pin: sequencer in the run, IGAIN read first, then IENV stepped in the IQUI slot at two gains
.include benches/parts.spice
.include cells/iserend.spice
.include tb/sequencer_cosim.spice

.param vc_low = {vc27_max + ut27/kappa*ln(0.1)}

* IQUI aimed at by the six envelope levels, in equal ratios
* The ends lie 10% outside 5 nA and 500 nA, so that the range is read whole
* after the source's own 100 Mohm has taken its share of the envelope.
.param aim1 = 4.5n aim2 = 11.77n aim3 = 30.77n aim4 = 80.47n aim5 = 210.4n aim6 = 550n

* supply
vdd vdd 0 {vdd}

* tester: hold the IGAIN read at the pin in each gain's first sequence
* Each integrator reads the pin current over 80 us of the IGAIN slot into 1 nF,
* so its voltage is IGAIN in uA.
bheld_high 0 held_high i = (time >= 880u && time < 960u) ? 12.5*i(vtester) : 0
cheld_high held_high 0 1n
rheld_high held_high 0 1e12
bheld_low 0 held_low i = (time >= 2360u && time < 2440u) ? 12.5*i(vtester) : 0
cheld_low held_low 0 1n
rheld_low held_low 0 1e12

* envelope, 60 nA until IGAIN is known, then three levels in each IQUI slot
benv 0 envsrc i = time < 1052u ? 60n :
+ time < 1161u ? sqrt({aim1}*abs(v(held_high))*1e-6) :
+ time < 1266u ? sqrt({aim2}*abs(v(held_high))*1e-6) :
+ time < 2532u ? sqrt({aim3}*abs(v(held_high))*1e-6) :
+ time < 2641u ? sqrt({aim4}*abs(v(held_low))*1e-6) :
+ time < 2746u ? sqrt({aim5}*abs(v(held_low))*1e-6) : sqrt({aim6}*abs(v(held_low))*1e-6)
renv envsrc 0 100Meg
cenv envsrc 0 1p
venv envsrc ienv 0

* gain: maximum, then about A = 10 for the second pair of sequences
bvc vptat 0 v = {vc27_max}*(temper + 273.15)/300.15
vvc vcs vptat pwl(0 0 1400u 0 1401u {vc_low - vc27_max})
rvc vcs vc 10k
xbias ibias 0 norton level={ibias_nom}
xin iin frontend norton
vfrontend frontend 0 {vdd/2}

* tester: 100 kHz clock, reset, test enable, 50 ohm drivers with 20 ns edges
* Test enable runs one sequence to IGAIN and restarts it for the IQUI slot, at each gain.
vclk clk_drive 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_drive clk 50
cclk clk 0 2p
vrst rst_drive 0 pwl(0 0 12u 0 12.02u {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 2p
vtest test_drive 0 pwl(0 0 22u 0 22.02u {vdd} 1000u {vdd} 1000.02u 0 1052u 0 1052.02u {vdd}
+ 1400u {vdd} 1400.02u 0 1502u 0 1502.02u {vdd} 2480u {vdd} 2480.02u 0 2532u 0 2532.02u {vdd})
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
tran 1u 2.87m

* read IGAIN, then the pin and the envelope at the end of each step
meas tran gain_high avg i(vtester) from=880u to=960u
meas tran gain_low avg i(vtester) from=2360u to=2440u
meas tran pin1 avg i(vtester) from=1135u to=1155u
meas tran pin2 avg i(vtester) from=1240u to=1260u
meas tran pin3 avg i(vtester) from=1345u to=1370u
meas tran pin4 avg i(vtester) from=2615u to=2635u
meas tran pin5 avg i(vtester) from=2720u to=2740u
meas tran pin6 avg i(vtester) from=2825u to=2850u
meas tran env1 avg i(venv) from=1135u to=1155u
meas tran env2 avg i(venv) from=1240u to=1260u
meas tran env3 avg i(venv) from=1345u to=1370u
meas tran env4 avg i(venv) from=2615u to=2635u
meas tran env5 avg i(venv) from=2720u to=2740u
meas tran env6 avg i(venv) from=2825u to=2850u
meas tran slot_iqui_high avg v(sel0) from=1135u to=1370u
meas tran slot_iqui_low avg v(sel0) from=2615u to=2850u
meas tran slot_igain_high avg v(sel2) from=880u to=960u
meas tran slot_igain_low avg v(sel2) from=2360u to=2440u
meas tran vdd_level avg v(vdd) from=880u to=960u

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
let read_na = read*1e9
let expected_na = expected*1e9
print read_na expected_na errors
let error_pct = vecmax(errors)

* fail the figure when the range was not reached or the slots were not selected
if vecmin(expected) > 5n
  echo iqui: the lowest IQUI read is above 5 nA
  let error_pct = 1000
end
if vecmax(expected) < 500n
  echo iqui: the highest IQUI read is below 500 nA
  let error_pct = 1000
end
if slot_iqui_high < 0.6*vdd_level
  echo iqui: IQUI was not selected while it was read at maximum gain
  let error_pct = 1000
end
if slot_iqui_low < 0.6*vdd_level
  echo iqui: IQUI was not selected while it was read at the lower gain
  let error_pct = 1000
end
if slot_igain_high < 0.6*vdd_level
  echo iqui: IGAIN was not selected while it was read at maximum gain
  let error_pct = 1000
end
if slot_igain_low < 0.6*vdd_level
  echo iqui: IGAIN was not selected while it was read at the lower gain
  let error_pct = 1000
end
print error_pct
.endc
.end
