gain simulator against the preamp halves
vdd vdd 0 {vdd}
.param vcmax27=0.15 vclow27=0.09

* IBIAS, Norton 100 Meg || 1 pF
ibias 0 bias_s 90n
rbias bias_s 0 100Meg
cbias bias_s 0 1p
vmbias bias_s ibias 0

* IENV at 100 nA
ienv 0 env_s 100n
renv env_s 0 100Meg
cenv env_s 0 1p
vmenv env_s ienv 0

* VC through 10 k, PTAT, maximum gain to 0.6 ms and A = 10 after
vvc27 vc27 0 pwl(0 {vcmax27} 0.6m {vcmax27} 0.61m {vclow27})
bvc vc_s 0 v = v(vc27)*(temper+273.15)/300.15
rvc vc_s vc 10k

* processor, its outputs into held nodes
XQ ienv ibias vs iqui iretp iretn test_mid test_mid igain_t_o vdd 0 qprocessor
viqui iqui 0 {vdd/2 + 0.3}
XLP iretp iretp 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLN iretn iretn 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmgt igain_t_o test_mid 0
XRU vdd test_mid 0 sky130_fd_pr__res_high_po_0p35 l=50
XRD test_mid 0 0 sky130_fd_pr__res_high_po_0p35 l=50

* preamp at its idle current, 4 nA a half at maximum gain and 40 nA at A = 10,
* outputs held at mid-supply
iip vdd ip_s pwl(0 4n 0.6m 4n 0.61m 40n)
vmip ip_s ip 0
iin vdd in_s pwl(0 4n 0.6m 4n 0.61m 40n)
vmin in_s in 0
XA ip in vc vs op on ibias vdd 0 preamp
vop op_s 0 {vdd/2}
vmop op_s op 0
von on_s 0 {vdd/2}
vmon on_s on 0

* reference half at the simulator's own feed, IBIAS/10, output held at mid-supply
XRB ref_bias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP ref_bias ref_bias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
fref vdd ref_in vmbias 0.1
XH ref_in vs ref_out ref_bias vdd 0 preamp_half
vref ref_s 0 {vdd/2}
vmref ref_s ref_out 0

.control
set num_threads=1
save i(vmbias) i(vmgt) i(vmop) i(vmon) i(vmip) i(vmin) i(vmref)
tran 1u 1.2m

* read the gain at the end of each VC level
compose window_end values 0.58m 1.18m
let failed = 0
let igain_worst = 0
let igain_sim_worst = 0
let index = 0
while index < 2
  let t2 = window_end[index]
  let t1 = t2 - 50u
  let bias = -1
  let gain = -1
  let in_p = -1
  let in_n = -1
  let out_p = -1
  let out_n = -1
  let out_ref = -1
  meas tran bias avg i(vmbias) from=$&t1 to=$&t2
  meas tran gain avg i(vmgt) from=$&t1 to=$&t2
  meas tran in_p avg i(vmip) from=$&t1 to=$&t2
  meas tran in_n avg i(vmin) from=$&t1 to=$&t2
  meas tran out_p avg i(vmop) from=$&t1 to=$&t2
  meas tran out_n avg i(vmon) from=$&t1 to=$&t2
  meas tran out_ref avg i(vmref) from=$&t1 to=$&t2
  if bias <= 0 | gain <= 0 | in_p <= 0 | in_n <= 0 | out_p <= 0 | out_n <= 0 | out_ref <= 0
    echo "error: a measure found nothing in window $&index"
    let failed = failed + 1
  else
    let preamp_gain = (out_p/in_p + out_n/in_n)/2
    let igain_error = 100*abs(gain/(preamp_gain*bias/10) - 1)
    let igain_sim_error = 100*abs(gain/out_ref - 1)
    let igain_na = gain*1e9
    echo "window $&index: igain $&igain_na nA, preamp half gain $&preamp_gain, igain error $&igain_error %, against a half at IBIAS/10 $&igain_sim_error %"
    if igain_error > igain_worst
      let igain_worst = igain_error
    end
    if igain_sim_error > igain_sim_worst
      let igain_sim_worst = igain_sim_error
    end
  end
  let index = index + 1
end

* print only when every measure was found
if failed = 0
  let igain_err_pct = igain_worst
  let igain_sim_err_pct = igain_sim_worst
  print igain_err_pct igain_sim_err_pct
else
  echo "error: $&failed measures failed, no figures printed"
end
.endc
.end
