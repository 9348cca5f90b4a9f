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

* IENV steps, maximum gain to 2.4 ms, A = 10 to 4.3 ms, VC = 0 after
ienv 0 env_s pwl(0 60n 0.6m 60n 0.602m 67n 0.9m 67n 0.902m 100n 1.2m 100n 1.202m 150n
+ 1.5m 150n 1.502m 220n 1.8m 220n 1.802m 300n 2.1m 300n 2.102m 400n 2.4m 400n 2.402m 60n
+ 2.8m 60n 2.802m 80n 3.1m 80n 3.102m 110n 3.4m 110n 3.402m 150n 3.7m 150n 3.702m 212n
+ 4.0m 212n 4.002m 400n)
renv env_s 0 100Meg
cenv env_s 0 1p
vmenv env_s ienv 0

* shared source node at VC, PTAT, behind the source driver's output resistance
vvc27 vc27 0 pwl(0 {vcmax27} 2.4m {vcmax27} 2.41m {vclow27} 4.3m {vclow27} 4.31m 0)
bvs vs_s 0 v = v(vc27)*(temper+273.15)/300.15
rvs vs_s vs 1k

* device under test
XQ ienv ibias vs iqui_o iretp_o iretn_o iqui_t_o iret_t_o igain_t_o vddq 0 qprocessor

* iqui pin held at the splitter's level, VDD/2 + 0.3 V, and at VDD - 0.15 V from
* 100 us to 20 us before the end of every step
vpinsel pinsel 0 pwl(0 0 0.500m 0 0.501m 1 0.580m 1 0.581m 0 0.800m 0 0.801m 1 0.880m 1 
+ 0.881m 0 1.100m 0 1.101m 1 1.180m 1 1.181m 0 1.400m 0 1.401m 1 1.480m 1 1.481m 0 1.700m 0 
+ 1.701m 1 1.780m 1 1.781m 0 2.000m 0 2.001m 1 2.080m 1 2.081m 0 2.300m 0 2.301m 1 2.380m 1 
+ 2.381m 0 2.700m 0 2.701m 1 2.780m 1 2.781m 0 3.000m 0 3.001m 1 3.080m 1 3.081m 0 3.300m 0 
+ 3.301m 1 3.380m 1 3.381m 0 3.600m 0 3.601m 1 3.680m 1 3.681m 0 3.900m 0 3.901m 1 3.980m 1 
+ 3.981m 0 4.200m 0 4.201m 1 4.280m 1 4.281m 0 4.500m 0 4.501m 1 4.580m 1 4.581m 0)
bpin iqui 0 v = v(vdd)/2 + 0.3 + v(pinsel)*(v(vdd)/2 - 0.45)
vmiqui iqui_o iqui 0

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
save i(vsupply) i(vmbias) i(vmenv) i(vmiqui) i(vmqt) i(vmrt) i(vmgt) i(vmretp) i(vmretn)
tran 1u 4.6m

* read every IENV step in two windows, pin at VDD/2 + 0.3 V and at VDD - 0.15 V
compose step_end values 0.6m 0.9m 1.2m 1.5m 1.8m 2.1m 2.4m 2.8m 3.1m 3.4m 3.7m 4.0m 4.3m
let failed = 0
let iqui_worst = 0
let iqui_t_worst = 0
let iret_worst = 0
let index = 0
while index < length(step_end)
  let t4 = step_end[index] - 20u
  let t3 = t4 - 50u
  let t2 = t4 - 90u
  let t1 = t4 - 140u
  let env = -1
  let bias = -1
  let quiescent = -1
  let quiescent_low = -1
  let quiescent_copy = -1
  let gain = -1
  let return_p = -1
  let return_n = -1
  meas tran env avg i(vmenv) from=$&t1 to=$&t2
  meas tran bias avg i(vmbias) from=$&t1 to=$&t2
  meas tran quiescent avg i(vmiqui) from=$&t1 to=$&t2
  meas tran quiescent_low avg i(vmiqui) from=$&t3 to=$&t4
  meas tran quiescent_copy avg i(vmqt) from=$&t1 to=$&t2
  meas tran gain avg i(vmgt) from=$&t1 to=$&t2
  meas tran return_p avg i(vmretp) from=$&t1 to=$&t2
  meas tran return_n avg i(vmretn) from=$&t1 to=$&t2
  if env <= 0 | bias <= 0 | quiescent <= 0 | quiescent_low <= 0 | quiescent_copy <= 0 | gain <= 0 | return_p <= 0 | return_n <= 0
    echo "error: a measure found nothing in step $&index"
    let failed = failed + 1
  else
    let ideal = env^2/gain
    let iqui_error = 100*abs(quiescent/ideal - 1)
    let iqui_error_low = 100*abs(quiescent_low/ideal - 1)
    let iqui_t_error = 100*abs(quiescent_copy/ideal - 1)
    let iret_ideal = quiescent_copy*gain/bias
    let iret_error = 100*abs(return_p/iret_ideal - 1)
    let iret_error_n = 100*abs(return_n/iret_ideal - 1)
    if iret_error_n > iret_error
      let iret_error = iret_error_n
    end
    let ienv_na = env*1e9
    let ideal_na = ideal*1e9
    let iqui_na = quiescent*1e9
    let iqui_low_na = quiescent_low*1e9
    let igain_na = gain*1e9
    let iretp_na = return_p*1e9
    let iretn_na = return_n*1e9
    echo "step $&index: ienv $&ienv_na nA, igain $&igain_na nA, iqui $&iqui_na $&iqui_low_na nA (ideal $&ideal_na), iret $&iretp_na $&iretn_na nA, errors $&iqui_error $&iqui_error_low $&iqui_t_error $&iret_error %"
    if ideal < 550n
      if iqui_error > iqui_worst
        let iqui_worst = iqui_error
      end
      if iqui_error_low > iqui_worst
        let iqui_worst = iqui_error_low
      end
      if iqui_t_error > iqui_t_worst
        let iqui_t_worst = iqui_t_error
      end
      if iret_error > iret_worst
        let iret_worst = iret_error
      end
    end
    if index = 0
      let iq_ua = -1
      meas tran iq_ua avg i(vsupply) from=$&t1 to=$&t2
      if iq_ua <= 0
        echo "error: the supply current was not read"
        let failed = failed + 1
      end
      let iq_ua = iq_ua*1e6
    end
  end
  let index = index + 1
end

* limit, IENV 400 nA at VC = 0, pin at both levels
let limit = -1
let limit_low = -1
meas tran limit avg i(vmiqui) from=4.44m to=4.49m
meas tran limit_low avg i(vmiqui) from=4.53m to=4.58m
if limit <= 0 | limit_low <= 0
  echo "error: the limit step was not read"
  let failed = failed + 1
else
  let iqui_limit_na = limit*1e9
  let iqui_limit_low_na = limit_low*1e9
end

* overshoot of the IQUI test copy after two IENV steps, one at each gain, read
* away from the pin's own steps
compose step_start values 1.5m 3.7m
compose step_stop values 1.69m 3.89m
let iqui_overshoot_pct = 0
let index = 0
while index < 2
  let t0 = step_start[index]
  let t1 = t0 - 160u
  let tb = t0 - 110u
  let t2 = step_stop[index]
  let t3 = t2 - 50u
  let before = -1
  let after = -1
  let peak = -1
  meas tran before avg i(vmqt) from=$&t1 to=$&tb
  meas tran after avg i(vmqt) from=$&t3 to=$&t2
  meas tran peak max i(vmqt) from=$&t0 to=$&t2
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

* settling of the IQUI test copy to 1% after the step at IQUI near 5 nA
let final = -1
let peak = -1
let t_low = -1
meas tran final avg i(vmqt) from=0.74m to=0.79m
meas tran peak max i(vmqt) from=0.6m to=0.79m
let band_low = 0.99*final
let band_high = 1.01*final
meas tran t_low when i(vmqt)=$&band_low cross=LAST from=0.6m to=0.79m
if final <= 0 | peak <= 0 | t_low <= 0
  echo "error: the settling of the IQUI copy was not found"
  let failed = failed + 1
else
  let t_settle = t_low
  if peak > band_high
    let t_high = -1
    meas tran t_high when i(vmqt)=$&band_high cross=LAST from=0.6m to=0.79m
    if t_high <= 0
      echo "error: the overshoot band crossing was not found"
      let failed = failed + 1
    end
    if t_high > t_settle
      let t_settle = t_high
    end
  end
  let iqui_settle_us = (t_settle - 0.6m)*1e6
end

* print only when every measure was found
if failed = 0
  let iqui_err_pct = iqui_worst
  let iqui_t_err_pct = iqui_t_worst
  let iret_err_pct = iret_worst
  print iqui_err_pct iqui_t_err_pct iret_err_pct
  print iqui_limit_na iqui_limit_low_na iq_ua iqui_overshoot_pct iqui_settle_us
else
  echo "error: $&failed measures failed, no figures printed"
end
.endc
.end
