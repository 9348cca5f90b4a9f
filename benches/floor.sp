iserend driver floor: 60 nA to 5 uA peak, at maximum gain or at A = 10 and A = 1
.include benches/parts.spice
.include cells/iserend.spice

* sweep 0: maximum gain at five levels
* sweep 1: maximum gain at 60 nA as the reference, then A = 10 and A = 1 at three levels
.param sweep = 0
.param level = 1
.param again = {sweep == 0 ? 100 : (level == 1 ? 100 : (level < 5 ? 10 : 1))}
.param step = {sweep == 0 ? level : (level == 1 ? 1 : (level < 5 ? 2*level - 3 : 2*level - 9))}
.param ipk = {step == 1 ? 60n : (step == 2 ? 200n : (step == 3 ? 600n : (step == 4 ? 2u : 5u)))}
.param ienv = {60n*(1 + again*ipk/400n)**0.25}
.param vcset = {vc27_max + ut27/kappa*ln(again/100)}

* supply and inputs
vdd vdd 0 {vdd}
xin iin frontend norton peak={ipk}
vfrontend frontend 0 {vdd/2}
xenv ienv 0 norton level={ienv}
xbias ibias 0 norton level={ibias_nom}
xvc vc 0 vc_source vc27={vcset}

* device under test, test mode off
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
xload outp outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

* number of levels in the sweep
vlevels levels 0 {sweep == 0 ? 5 : 7}

.control
set num_threads=1
let index = 1
let count = 1
while index <= count
  alterparam level = $&index
  reset
  save v(levels) @m.xdut.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xpos.xnd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xneg.xnd.msky130_fd_pr__nfet_01v8[id]
  tran 2u 3m
  let count = v(levels)[0]
  let source_p = "@m.xdut.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id]"
  let sink_p = "@m.xdut.xos.xpos.xnd.msky130_fd_pr__nfet_01v8[id]"
  let source_n = "@m.xdut.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id]"
  let sink_n = "@m.xdut.xos.xneg.xnd.msky130_fd_pr__nfet_01v8[id]"
  write floor_level$&index source_p sink_p source_n sink_n
  let index = index + 1
end
.endc
.end
