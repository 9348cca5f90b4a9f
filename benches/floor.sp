iserend driver floor: maximum gain, 60 nA to 5 uA peak
.include benches/parts.spice
.include cells/iserend.spice

.param level = 1
.param ipk = {level == 1 ? 60n : (level == 2 ? 200n : (level == 3 ? 600n : (level == 4 ? 2u : 5u)))}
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
let index = 1
while index <= 5
  alterparam level = $&index
  reset
  save @m.xdut.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xpos.xnd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xneg.xnd.msky130_fd_pr__nfet_01v8[id]
  tran 2u 3m
  let source_p = "@m.xdut.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id]"
  let sink_p = "@m.xdut.xos.xpos.xnd.msky130_fd_pr__nfet_01v8[id]"
  let source_n = "@m.xdut.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id]"
  let sink_n = "@m.xdut.xos.xneg.xnd.msky130_fd_pr__nfet_01v8[id]"
  write floor_level$&index source_p sink_p source_n sink_n
  let index = index + 1
end
.endc
.end
