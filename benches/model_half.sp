iserend model extraction: gain law of a preamp half
.include benches/parts.spice

.param fraction = 1
.param again = {100*exp(kappa*(fraction - 1)*vc27_max/ut27)}
.param idle = {min(10*60n*60n/(again*ibias_nom), 1.5u)}
.param boost = 1

* supply and inputs, each half at the idle current of its gain
vdd vdd 0 {vdd}
iip vdd ip dc {boost*idle} ac 1
iin vdd in dc {idle}
xbias ibias 0 norton level={ibias_nom}
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc vc 0 vc_source vc27={vc27_max*fraction}
iretp vdd iretp dc 40n
iretn vdd iretn dc 40n

* preamp under test, loaded by the output stage
xpre ip in vc vs opx on ibias vdd 0 preamp
vsense opx op 0
xout op on iretp iretn ibias outp outn vcm vdd 0 output_stage
xload outp outn receiver r=800
xpads outp outn 0 output_pads
cvcm vcm 0 5p

.control
set num_threads=1
save i(vsense)
let steps = 12
let index = 0
while index < steps
  let setting = index/(steps - 1)
  alterparam fraction = $&setting
  alterparam boost = 1
  reset

  * move the idle to IENV^2/IGAIN with this half's own gain
  * IENV = 60 nA and IBIAS = 90 nA give IQUI = 400 nA/A.
  ac lin 1 1k 1k
  let gain = abs(i(vsense))
  let quiet = 400n/gain
  if quiet > 1.5u
    let quiet = 1.5u
  end
  alterparam idle = $&quiet
  reset

  * small-signal gain at idle
  ac lin 1 1k 1k
  let gain = abs(i(vsense))
  echo "data slope $&index $&setting $&gain"
  op
  let vc = v(vc)
  let iquiet = @iin[dc]
  let out_idle = -i(vsense)
  echo "data idle $&index $&vc $&iquiet $&out_idle"

  * large signal at 8 and 25 times idle
  alterparam boost = 8
  reset
  op
  let iupper = @iip[dc]
  let out_upper = -i(vsense)
  echo "data upper $&index $&iupper $&out_upper"
  alterparam boost = 25
  reset
  op
  let itop = @iip[dc]
  let out_top = -i(vsense)
  echo "data top $&index $&itop $&out_top"
  let index = index + 1
end
.endc
.end
