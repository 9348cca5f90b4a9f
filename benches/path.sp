iserend signal path: splitter, preamp and output stage with the receiver
.include benches/parts.spice

.param ipk = 60n
.param iqui = 16n
.param iret = 40n

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vc27_max}

* processor outputs, pfet mirrors fed from Norton sources
xquiet 0 quiet norton level={iqui}
XQD quiet quiet vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XQO iqui quiet vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xreturn 0 retg norton level={iret}
XRD retg retg vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRP iretp retg vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRN iretn retg vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* blocks under test, each loaded by the next
xsplit iin iqui ip in ibias vs vdd 0 phase_splitter
xpre ip in vc vs op on ibias vdd 0 preamp
xout op on iretp iretn ibias outp outn vcm vdd 0 output_stage
xload outp outn receiver r=800
xpads outp outn 0 output_pads
cvcm vcm 0 5p

.control
set num_threads=1
set specwindow=none
save v(outp) v(outn) v(xout.cms) i(vdd)
tran 0.9765625u 4m 3.0009765625m
let vdiff = v(outp) - v(outn)
meas tran vout_pp pp vdiff
meas tran cm_avg avg v(xout.cms)
meas tran supply avg i(vdd)
linearize vdiff
fft vdiff
let magnitude = abs(vdiff)
let harmonics = magnitude[2,10]
let thd_pct = 100*sqrt(mean(harmonics*harmonics)*length(harmonics))/magnitude[1]
print thd_pct
.endc
.end
