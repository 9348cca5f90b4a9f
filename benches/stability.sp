iserend stability: small steps of input, envelope, gain and common-mode current, each seen on its own loop
.include benches/parts.spice
.include cells/iserend.spice

* case 1 to 4 at IENV = 60 nA, 5 to 8 at 357 nA (the 5 uA envelope)
.param case = 1
.param kind = {case > 4 ? case - 4 : case}
.param ienv = {case > 4 ? 357n : 60n}
.param iin_step = {kind == 1 ? 3n : 0}
.param ienv_step = {kind == 2 ? 0.05*ienv : 0}
.param vc_step = {kind == 3 ? 2m : 0}
.param cm_step = {kind == 4 ? 1u : 0}

* supply and inputs, a 3 nA input offset
vdd vdd 0 {vdd}
iin frontend iin dc 3n pwl(0 3n 200u 3n 201u {3n + iin_step})
rin iin frontend 100Meg
cin iin frontend 1p
vfrontend frontend 0 {vdd/2}
ienv 0 ienv dc {ienv} pwl(0 {ienv} 200u {ienv} 201u {ienv + ienv_step})
renv ienv 0 100Meg
cenv ienv 0 1p
xbias ibias 0 norton level={ibias_nom}
bvc vptat 0 v = {vc27_max}*(temper + 273.15)/300.15
vvc vs vptat dc 0 pwl(0 0 200u 0 201u {vc_step})
rvc vs vc 10k

* device under test, test mode off, receiver current sensed
xdut iin ienv ibias vc outp outn tpin 0 0 0 0 vdd 0 iserend
vsense outp sense 0
xload sense outn receiver r=800
xpads outp outn 0 output_pads
ctpin tpin 0 5p

* common-mode disturbance into both terminals
icmp 0 outp dc 0 pwl(0 0 200u 0 201u {cm_step})
icmn 0 outn dc 0 pwl(0 0 200u 0 201u {cm_step})

.control
set num_threads=1
let worst = 0
let results = vector(8)
let index = 0
while index < 8
  let setting = index + 1
  alterparam case = $&setting
  reset
  let kind = index - 4*floor(index/4)

  * pick the loop that each step is seen on
  if kind = 0
    set observed = ( i(vsense) @m.xdut.xos.xpos.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xpos.xnd.msky130_fd_pr__nfet_01v8[id] @m.xdut.xos.xneg.xpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xos.xneg.xnd.msky130_fd_pr__nfet_01v8[id] )
  end
  if kind = 1
    set observed = ( i(vdd) v(xdut.xqp.iqui_p) v(xdut.xqp.iretp_n) v(xdut.xqp.iretn_n) )
  end
  if kind = 2
    set observed = ( v(xdut.xpa.xpos.sa) v(xdut.xpa.xneg.sa) )
  end
  if kind = 3
    set observed = ( v(xdut.xos.vctrl) )
  end
  save v(outp) v(outn) $observed
  tran 1u 2.2m

  * overshoot of each observed response past its own settled change
  let case_worst = 0
  foreach name $observed
    let response = $name

    * a failed measure keeps its old value, so start each one from a mark
    let before = -1e30
    let after = -1e30
    let highest = -1e30
    let lowest = -1e30
    let ripple = -1e30
    meas tran before avg response from=150u to=199u
    meas tran after avg response from=2m to=2.2m
    meas tran highest max response from=200u to=2.2m
    meas tran lowest min response from=200u to=2.2m
    meas tran ripple pp response from=2m to=2.2m
    let change = after - before
    if before = -1e30 | after = -1e30 | highest = -1e30 | lowest = -1e30 | ripple = -1e30
      echo "stability: case $&setting, a measure of $name found nothing"
      let overshoot = 1000
    else
    if abs(change) < 5*ripple
      echo "stability: case $&setting, $name moved less than five times its ripple, so no overshoot can be read"
      let overshoot = 1000
    else
      if change > 0
        let overshoot = 100*(highest - after)/change
      else
        let overshoot = 100*(lowest - after)/change
      end
    end
    end
    echo "stability: case $&setting, $name from $&before to $&after, overshoot $&overshoot %"
    if overshoot > case_worst
      let case_worst = overshoot
    end
  end

  * output common mode after a common-mode kick: the swing back past zero against the kick
  if kind = 3
    let common = (v(outp) + v(outn))/2
    meas tran settled avg common from=150u to=199u
    let deviation = common - settled
    let kick = -1e30
    let back = -1e30
    meas tran kick max deviation from=200u to=2.2m
    meas tran back min deviation from=200u to=2.2m
    let ringing = -100*back/kick
    if kick <= 0 | back = -1e30
      echo "stability: case $&setting, the common-mode kick was not found"
      let ringing = 1000
    end
    echo "stability: case $&setting, output common mode kicked by $&kick V, swings back $&ringing %"
    if ringing > case_worst
      let case_worst = ringing
    end
  end

  let results[index] = case_worst
  if case_worst > worst
    let worst = case_worst
  end
  let index = index + 1
end
print results
let overshoot_pct = worst
print overshoot_pct
.endc
.end
