iserend model extraction: gain law of each preamp half
.include benches/parts.spice

.param fraction = 1
.param again = {100*exp(kappa*(fraction - 1)*vc27_max/ut27)}
.param measured = -1
.param idle = {measured > 0 ? measured : min(10*60n*60n/(again*ibias_nom), 1.5u)}
.param boost_p = 1
.param boost_n = 1
.param ac_p = 1
.param ac_n = 0

* supply and inputs, both halves at the idle current of the gain
* Ideal sources set the halves exactly, because a Norton's 100 Mohm would add several nA here.
vdd vdd 0 {vdd}
iip vdd ip dc {boost_p*idle} ac {ac_p}
iin vdd in dc {boost_n*idle} ac {ac_n}
xbias ibias 0 norton level={ibias_nom}
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc vc 0 vc_source vc27={vc27_max*fraction}
iretp vdd iretp dc 40n
iretn vdd iretn dc 40n

* preamp under test, loaded by the output stage
xpre ip in vc vs opx onx ibias vdd 0 preamp
vsense_p opx op 0
vsense_n onx on 0
xout op on iretp iretn ibias outp outn vcm vdd 0 output_stage
xload outp outn receiver r=800
xpads outp outn 0 output_pads
cvcm vcm 0 5p

.control
set num_threads=1
save i(vsense_p) i(vsense_n)
let steps = 12
let index = 0
while index < steps
  let setting = index/(steps - 1)
  alterparam fraction = $&setting
  alterparam measured = -1
  alterparam boost_p = 1
  alterparam boost_n = 1
  alterparam ac_p = 1
  alterparam ac_n = 0
  reset

  * move the idle to IENV^2/IGAIN with the positive half's own gain
  * IENV = 60 nA and IBIAS = 90 nA give IQUI = 400 nA/A.
  ac lin 1 1k 1k
  let gain = abs(i(vsense_p))
  let quiet = 400n/gain
  if quiet > 1.5u
    let quiet = 1.5u
  end
  alterparam measured = $&quiet
  reset

  * small-signal gain of each half at idle
  ac lin 1 1k 1k
  let gain_p = abs(i(vsense_p))
  set gain_p = "$&gain_p"
  alterparam ac_p = 0
  alterparam ac_n = 1
  reset
  ac lin 1 1k 1k
  let gain_n = abs(i(vsense_n))
  echo "data slope $&index $&setting $gain_p $&gain_n"
  op
  let vc = v(vc)
  let iquiet = @iip[dc]
  let out_p = -i(vsense_p)
  let out_n = -i(vsense_n)
  echo "data idle $&index $&vc $&iquiet $&out_p $&out_n"

  * large signal at 8 and 25 times idle, one half at a time
  alterparam boost_p = 8
  reset
  op
  let out_p = -i(vsense_p)
  set out_p = "$&out_p"
  alterparam boost_p = 1
  alterparam boost_n = 8
  reset
  op
  let out_n = -i(vsense_n)
  echo "data upper $&index 8 $out_p $&out_n"
  alterparam boost_n = 1
  alterparam boost_p = 25
  reset
  op
  let out_p = -i(vsense_p)
  set out_p = "$&out_p"
  alterparam boost_p = 1
  alterparam boost_n = 25
  reset
  op
  let out_n = -i(vsense_n)
  echo "data top $&index 25 $out_p $&out_n"
  let index = index + 1
end
.endc
.end
