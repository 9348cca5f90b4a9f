quiescent current processor block bench
vdd vdd 0 {vdd}
.param vcmax27=0.15 vclow27=0.09

* processor supply, measured alone
vsupply vdd vddq 0

* IBIAS, Norton 100 Meg || 1 pF
ibias 0 bias_s 90n
rbias bias_s 0 100Meg
cbias bias_s 0 1p
vmbias bias_s ibias 0

* IENV steps, maximum gain from 0 to 2.4 ms, A = 10 after
ienv 0 env_s pwl(0 60n 0.6m 60n 0.602m 67n 0.9m 67n 0.902m 100n 1.2m 100n 1.202m 150n
+ 1.5m 150n 1.502m 220n 1.8m 220n 1.802m 300n 2.1m 300n 2.102m 400n 2.4m 400n 2.402m 60n
+ 2.8m 60n 2.802m 80n 3.1m 80n 3.102m 110n 3.4m 110n 3.402m 150n 3.7m 150n 3.702m 212n
+ 4.0m 212n 4.002m 400n)
renv env_s 0 100Meg
cenv env_s 0 1p
vmenv env_s ienv 0

* VC through 10 k, PTAT
vvc27 vc27 0 pwl(0 {vcmax27} 2.4m {vcmax27} 2.41m {vclow27})
bvc vc_s 0 v = v(vc27)*(temper+273.15)/300.15
rvc vc_s vc 10k

* device under test
XQ ienv ibias vc iqui_o iretp_o iretn_o iqui_t_o iret_t_o igain_t_o vddq 0 qprocessor

* IQUI into the splitter and the preamp, zero input
vmiqui iqui_o iqui 0
rin iin 0 100Meg
cin iin 0 1p
XS iin iqui ip in ibias vdd 0 phase_splitter
XA ip in vc op on ibias vdd 0 preamp
vop op 0 0.8
von on 0 0.8

* IRET into the output stage's input diodes
vmretp iretp_o iretp 0
XLP iretp iretp 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmretn iretn_o iretn 0
XLN iretn iretn 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test copies into a node held near vdd/2
vmqt iqui_t_o test_mid 0
vmrt iret_t_o test_mid 0
vmgt igain_t_o test_mid 0
XRU vdd test_mid 0 sky130_fd_pr__res_high_po_0p35 l=50
XRD test_mid 0 0 sky130_fd_pr__res_high_po_0p35 l=50

.control
set num_threads=1
save v(iqui) i(vsupply) i(vmbias) i(vmenv) i(vmiqui) i(vmqt) i(vmrt) i(vmgt) i(vmretp) i(vmretn)
tran 1u 4.3m

* sample every IENV step over its last 50 us
* The IRET reference uses the IQUI test copy, because the splitter pin leaves the
* IQUI output too little headroom above about 150 nA.
compose step_end values 0.6m 0.9m 1.2m 1.5m 1.8m 2.1m 2.4m 2.8m 3.1m 3.4m 3.7m 4.0m 4.3m
let failed = 0
let iqui_worst = 0
let iret_worst = 0
let iqui_t_worst = 0
let iret_t_worst = 0
let index = 0
while index < length(step_end)
  let t2 = step_end[index]
  let t1 = t2 - 50u
  let env = -1
  let bias = -1
  let quiescent = -1
  let quiescent_copy = -1
  let gain = -1
  let return_p = -1
  let return_n = -1
  let return_copy = -1
  meas tran env avg i(vmenv) from=$&t1 to=$&t2
  meas tran bias avg i(vmbias) from=$&t1 to=$&t2
  meas tran quiescent avg i(vmiqui) from=$&t1 to=$&t2
  meas tran quiescent_copy avg i(vmqt) from=$&t1 to=$&t2
  meas tran gain avg i(vmgt) from=$&t1 to=$&t2
  meas tran return_p avg i(vmretp) from=$&t1 to=$&t2
  meas tran return_n avg i(vmretn) from=$&t1 to=$&t2
  meas tran return_copy avg i(vmrt) from=$&t1 to=$&t2
  if env <= 0 | bias <= 0 | quiescent <= 0 | quiescent_copy <= 0 | gain <= 0 | return_p <= 0 | return_n <= 0 | return_copy <= 0
    echo "error: a measure found nothing in step $&index"
    let failed = failed + 1
  else
    let ideal = env^2/gain
    let iqui_error = 100*abs(quiescent/ideal - 1)
    let iret_ideal = quiescent_copy*gain/bias
    let iret_error = 100*abs(return_p/iret_ideal - 1)
    let iret_error_n = 100*abs(return_n/iret_ideal - 1)
    if iret_error_n > iret_error
      let iret_error = iret_error_n
    end
    let iqui_t_error = 100*abs(quiescent_copy/ideal - 1)
    let iret_t_error = 100*abs(return_copy/return_p - 1)
    let ienv_na = env*1e9
    let ideal_na = ideal*1e9
    let iqui_na = quiescent*1e9
    let igain_na = gain*1e9
    let iretp_na = return_p*1e9
    let iretn_na = return_n*1e9
    echo "step $&index: ienv $&ienv_na nA, igain $&igain_na nA, iqui $&iqui_na nA (ideal $&ideal_na), iret $&iretp_na $&iretn_na nA, errors $&iqui_error $&iret_error %"
    if ideal < 550n
      if iqui_error > iqui_worst
        let iqui_worst = iqui_error
      end
      if iret_error > iret_worst
        let iret_worst = iret_error
      end
      if iqui_t_error > iqui_t_worst
        let iqui_t_worst = iqui_t_error
      end
      if iret_t_error > iret_t_worst
        let iret_t_worst = iret_t_error
      end
    else
      let iqui_limit_na = iqui_na
    end
    if index = 0
      let igain_max_na = igain_na
      let iq_ua = -1
      meas tran iq_ua avg i(vsupply) from=$&t1 to=$&t2
      let iq_ua = iq_ua*1e6
    end
    if index = 11
      let igain_low_na = igain_na
    end
  end
  let index = index + 1
end

* overshoot after two IENV steps, one at each gain
compose step_start values 1.5m 3.7m
compose step_stop values 1.8m 4.0m
let iqui_overshoot_pct = 0
let index = 0
while index < 2
  let t0 = step_start[index]
  let t1 = t0 - 50u
  let t2 = step_stop[index]
  let t3 = t2 - 50u
  let before = -1
  let after = -1
  let peak = -1
  meas tran before avg i(vmiqui) from=$&t1 to=$&t0
  meas tran after avg i(vmiqui) from=$&t3 to=$&t2
  meas tran peak max i(vmiqui) from=$&t0 to=$&t2
  if before <= 0 | after <= before | peak <= 0
    echo "error: the step response of step $&index was not found"
    let failed = failed + 1
  else
    let overshoot = 100*(peak - after)/(after - before)
    if overshoot > iqui_overshoot_pct
      let iqui_overshoot_pct = overshoot
    end
  end
  let index = index + 1
end

* print only when every measure was found
if failed = 0
  let iqui_err_pct = iqui_worst
  let iret_err_pct = iret_worst
  let iqui_t_err_pct = iqui_t_worst
  let iret_t_err_pct = iret_t_worst
  print iqui_err_pct iret_err_pct iqui_t_err_pct iret_t_err_pct
  print igain_max_na igain_low_na iqui_limit_na iq_ua iqui_overshoot_pct
else
  echo "error: $&failed measures failed, no figures printed"
end
.endc
.end
