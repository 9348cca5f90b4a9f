iserend supply budget by block: zero input, maximum gain, test mode off
.include benches/parts.spice

* supply and inputs, zero input, as in the iq bench
vdd vdd 0 {vdd}
xin iin frontend norton
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level=60n
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* each block on its own supply ammeter, wired as in the top level
vqp vdd vdd_qp 0
vsp vdd vdd_sp 0
vpa vdd vdd_pa 0
vos vdd vdd_os 0
vtm vdd vdd_tm 0
xqp ienv ibias vs iqui iretp iretn iqui_t iret_t igain_t vdd_qp 0 qprocessor
xsp iin iqui ip in ibias vs vdd_sp 0 phase_splitter
xpa ip in vc vs op on ibias vdd_pa 0 preamp
xos op on iretp iretn ibias outp outn vcm vdd_os 0 output_stage
xtm iqui_t iret_t igain_t vcm 0 0 0 0 tpin vdd_tm 0 test_mux
cwq iqui 0 30f
cwp ip 0 30f
cwn in 0 30f
cwop op 0 50f
cwon on 0 50f
cwb ibias 0 100f
cws vs 0 50f

* receiver and pads
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

.control
set num_threads=1
save i(vqp) i(vsp) i(vpa) i(vos) i(vtm) i(vdd) @m.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id] @m.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id]
tran 10u 6m
meas tran processor avg i(vqp) from=5m to=6m
meas tran splitter avg i(vsp) from=5m to=6m
meas tran preamplifier avg i(vpa) from=5m to=6m
meas tran output avg i(vos) from=5m to=6m
meas tran multiplexer avg i(vtm) from=5m to=6m
meas tran total avg i(vdd) from=5m to=6m
meas tran driver_p avg @m.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id] from=5m to=6m
meas tran driver_n avg @m.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id] from=5m to=6m
let processor_ua = 1e6*processor
let splitter_ua = 1e6*splitter
let preamp_ua = 1e6*preamplifier
let drivers_ua = 1e6*abs(driver_p + driver_n)
let output_rest_ua = 1e6*output - drivers_ua
let mux_ua = 1e6*multiplexer
let total_ua = -1e6*total
print processor_ua splitter_ua preamp_ua drivers_ua output_rest_ua mux_ua total_ua
.endc
.end
