iserend model extraction: the output stage's gain and saturation
.include benches/parts.spice

.param iidle = 400n
.param idiff = 0
.param heavy = 0
.param forced = 0

* supply and inputs, the preamp outputs as ideal sinks that set each half's current exactly
vdd vdd 0 {vdd}
iop op 0 dc {iidle + idiff + heavy}
ion on 0 dc {iidle - idiff}
xbias ibias 0 norton level={ibias_nom}
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iretp vdd iretp dc 40n
iretn vdd iretn dc 40n

* output stage under test
xout op on iretp iretn ibias outp outn vcm vdd 0 output_stage
cvcm vcm 0 5p

* receiver for the gain, or both outputs held at a headroom from their rails for the knees
vsense outp sense 0
xload sense outn receiver r={forced > 0 ? 1e12 : 800}
vhead head 0 0.3
eop fp_held 0 vdd head 1
eon fn_held 0 head 0 1
vfp outp fp 0
vfn outn fn 0
rfp fp fp_held {forced > 0 ? 1m : 1e12}
rfn fn fn_held {forced > 0 ? 1m : 1e12}

.control
set num_threads=1
save i(vsense) i(vfp) i(vfn)

* mirror gain at idle, a small difference of the two inputs
alterparam idiff = 50n
reset
op
let load = i(vsense)
echo "data gain 100e-9 $&load"

* driver currents against headroom, one half driven to 10 uA
alterparam idiff = 0
alterparam heavy = 10u
alterparam forced = 1
reset
dc vhead 0.02 0.5 0.02
let sweep = v(head)
let source = i(vfp)
let sink = -i(vfn)
let index = 0
while index < length(sweep)
  let level = sweep[index]
  let p = source[index]
  let n = sink[index]
  echo "data knee $&level $&p $&n"
  let index = index + 1
end
.endc
.end
