# Crossings

Written by benches/crossings.tcl (`make crossings`) from the schematic netlists. Each block bench ran once at each crossing of the supply, temperature and passives ranges that the three signed-off corners leave out.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_low_supply (slow and cold at 1.2 V (the ss corner itself)) | ss | 1.2 V | 0 C | high |
| slow_cold_high_supply (slow and cold at 1.6 V) | ss | 1.6 V | 0 C | high |
| fast_hot_low_supply (fast and hot at 1.2 V) | ff | 1.2 V | 70 C | low |
| slow_low_passives (slow transistors, low resistance and capacitance) | ss | 1.2 V | 0 C | low |
| fast_high_passives (fast transistors, high resistance and capacitance) | ff | 1.6 V | 70 C | high |

## path

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| vout_pp | 0.87043 | 0.91255 | 0.99299 | 0.87055 | 1.0399 |
| cm_avg | 0.59891 | 0.79703 | 0.5962 | 0.59892 | 0.79423 |
| supply | -0.00067514 | -0.00082242 | -0.000814 | -0.00067578 | -0.00098281 |
| thd_pct | 2.3693 | 1.864 | 1.9668 | 2.3775 | 1.5453 |

## qproc

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| env | 5.6222e-08..3.9548e-07 | 5.6222e-08..3.9548e-07 | 5.7202e-08..3.9635e-07 | 5.6222e-08..3.9548e-07 | 5.7202e-08..3.9635e-07 |
| bias | 8.6013e-08..8.6013e-08 | 8.6013e-08..8.6016e-08 | 8.698e-08..8.6984e-08 | 8.6013e-08..8.6013e-08 | 8.698e-08..8.698e-08 |
| quiescent | 3.2496e-09..1.0537e-06 | 2.9411e-09..1.0096e-06 | 3.1598e-09..1.0542e-06 | 3.2482e-09..1.0532e-06 | 2.9119e-09..1.0088e-06 |
| quiescent_low | 3.1889e-09..1.035e-06 | 2.8402e-09..9.7804e-07 | 3.0964e-09..1.0354e-06 | 3.1876e-09..1.0346e-06 | 2.8065e-09..9.7822e-07 |
| quiescent_copy | 3.3093e-09..1.0694e-06 | 2.9838e-09..1.0208e-06 | 3.2168e-09..1.0702e-06 | 3.3091e-09..1.07e-06 | 2.9514e-09..1.019e-06 |
| gain | 1.2151e-07..8.8357e-07 | 1.3697e-07..9.9411e-07 | 1.3585e-07..1.0081e-06 | 1.2178e-07..8.8422e-07 | 1.5065e-07..1.1164e-06 |
| return_p | 3.6525e-08..1.7894e-06 | 3.6979e-08..1.9608e-06 | 3.9394e-08..1.8243e-06 | 3.6525e-08..1.7894e-06 | 4.0091e-08..2.0781e-06 |
| return_n | 3.6525e-08..1.7894e-06 | 3.6979e-08..1.9607e-06 | 3.9394e-08..1.8243e-06 | 3.6525e-08..1.7894e-06 | 4.0091e-08..2.0792e-06 |
| in_p | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| in_n | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| out_p | 4.5679e-07..5.1086e-07 | 4.9084e-07..5.4835e-07 | 5.1581e-07..5.5038e-07 | 4.5679e-07..5.1086e-07 | 5.4788e-07..5.8428e-07 |
| out_n | 4.5679e-07..5.1086e-07 | 4.9084e-07..5.4835e-07 | 5.1581e-07..5.5038e-07 | 4.5679e-07..5.1086e-07 | 5.4788e-07..5.8428e-07 |
| out_ref | 1.2301e-07..8.9906e-07 | 1.3212e-07..9.6545e-07 | 1.352e-07..1.0129e-06 | 1.2301e-07..8.9906e-07 | 1.436e-07..1.0752e-06 |
| iq_ua | 3.6672e-06..3.6672 | 4.1008e-06..4.1008 | 4.1224e-06..4.1224 | 3.7615e-06..3.7615 | 4.4533e-06..4.4533 |
| limit | 1.5665e-6 | 1.6252e-6 | 1.5726e-6 | 1.5628e-6 | 1.619e-6 |
| limit_low | 1.5389e-6 | 1.5754e-6 | 1.5437e-6 | 1.5329e-6 | 1.577e-6 |
| before | 2.2922e-08..1.6493e-07 | 2.0731e-08..1.5055e-07 | 2.1028e-08..1.5526e-07 | 2.2923e-08..1.649e-07 | 1.9306e-08..1.4291e-07 |
| after | 5.0621e-08..3.2551e-07 | 4.5897e-08..2.997e-07 | 4.5943e-08..3.0961e-07 | 5.063e-08..3.2549e-07 | 4.2231e-08..2.8642e-07 |
| peak | 4.1931e-09..3.3725e-07 | 3.7814e-09..3.0393e-07 | 4.0332e-09..3.1922e-07 | 4.1929e-09..3.3888e-07 | 3.7001e-09..2.8969e-07 |
| final | 4.1931e-9 | 3.7814e-9 | 4.0331e-9 | 4.1929e-9 | 3.6999e-9 |
| t_low | 0.00065163 | 0.00065588 | 0.0006637 | 0.00065115 | 0.00066875 |
| iqui_err_pct | 11.127 | 10.677 | 6.4984 | 11.069 | 4.7904 |
| iqui_t_err_pct | 7.9244 | 6.1609 | 3.0427 | 7.8319 | 2.1834 |
| iret_err_pct | 10.367 | 12.202 | 14.929 | 10.257 | 15.506 |
| igain_err_pct | 11.345 | 17.005 | 14.066 | 11.406 | 19.406 |
| igain_sim_err_pct | 1.7235 | 4.4249 | 0.97039 | 1.6505 | 5.6435 |
| iqui_limit_na | 1566.5 | 1625.2 | 1572.6 | 1562.8 | 1619 |
| iqui_limit_low_na | 1538.9 | 1575.4 | 1543.7 | 1532.9 | 1577 |
| iqui_overshoot_pct | 7.3148 | 2.835 | 6.2267 | 8.3374 | 2.2802 |
| iqui_settle_us | 51.629 | 55.883 | 63.696 | 51.147 | 68.746 |

## mux

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| read0 | 4.9074e-9 | 5.315e-9 | 5.5451e-9 | 4.9074e-9 | 5.9922e-9 |
| read1 | 4.8205e-7 | 4.9913e-7 | 4.9518e-7 | 4.8205e-7 | 5.1242e-7 |
| read2 | 1.472e-6 | 1.5225e-6 | 1.513e-6 | 1.472e-6 | 1.5561e-6 |
| copy0 | 4.9074e-9 | 5.315e-9 | 5.5666e-9 | 4.9074e-9 | 6.0137e-9 |
| copy1 | 4.8205e-7 | 4.9913e-7 | 4.952e-7 | 4.8205e-7 | 5.1244e-7 |
| copy2 | 1.472e-6 | 1.5225e-6 | 1.513e-6 | 1.472e-6 | 1.5561e-6 |
| parked0 | 4.9071e-9 | 5.3148e-9 | 5.5661e-9 | 4.9071e-9 | 6.0134e-9 |
| parked1 | 4.8193e-7 | 4.9908e-7 | 4.9508e-7 | 4.8193e-7 | 5.1238e-7 |
| parked2 | 1.4717e-6 | 1.5225e-6 | 1.5128e-6 | 1.4717e-6 | 1.5561e-6 |
| supply | 6.6841e-8 | 3.7898e-7 | 1.5014e-7 | 6.6841e-8 | 6.3627e-7 |
| pin0_max | 0.70935 | 0.87503 | 0.671 | 0.70937 | 0.86295 |
| pin1_max | 0.79814 | 0.88714 | 0.6722 | 0.79952 | 0.86304 |
| pin2_max | 0.89907 | 0.89183 | 0.67472 | 0.89928 | 0.86321 |
| leak_start | -2.6435e-15 | -3.1728e-15 | -1.3261e-11 | -2.6434e-15 | -1.3261e-11 |
| leak_end | -2.6553e-15 | -3.1728e-15 | -1.3261e-11 | -2.6536e-15 | -1.3261e-11 |
| tpin_vcm | 0.59994 | 0.79992 | 0.59993 | 0.59994 | 0.79991 |
| park_all_off | 0.60188 | 0.80126 | 0.60226 | 0.60188 | 0.80149 |
| park_max | 0.659 | 0.88256 | 0.67098 | 0.65928 | 0.86295 |
| park_min | 0.53467 | 0.72094 | 0.5252 | 0.53451 | 0.72379 |
| copy0_na | 4.9074 | 5.315 | 5.5666 | 4.9074 | 6.0137 |
| copy2_ua | 1.472 | 1.5225 | 1.513 | 1.472 | 1.5561 |
| supply_na | 66.841 | 378.98 | 150.14 | 66.841 | 636.27 |
| err_pct | 0.00010189 | 9.4074e-5 | 0.386 | 0.00010189 | 0.35732 |
| leak_na | 2.6553e-6 | 3.1728e-6 | 0.013261 | 2.6536e-6 | 0.013261 |
| vcm_err_mv | 0.0643 | 0.0801 | 0.0744 | 0.0643 | 0.0942 |
| park_offset_mv | 1.8827 | 1.2559 | 2.2569 | 1.8827 | 1.4943 |
| park_peak_mv | 65.333 | 82.558 | 74.805 | 65.49 | 76.212 |
| copy_shift_pct | 0.025184 | 0.0092561 | 0.024778 | 0.025184 | 0.012275 |
| pin_margin_mv | 50.932 | 458.17 | 275.28 | 50.72 | 486.79 |

## Rows judged at the crossings

| Bench | Crossing | Row | Result |
|---|---|---|---|
| qproc | slow_cold_low_supply | processor_iqui | missed on the schematic: 11.12654 % (at most 10) at ss |
| qproc | slow_cold_low_supply | processor_iret | missed on the schematic: 10.36659 % (at most 10) at ss |
| qproc | slow_cold_low_supply | processor_igain | missed on the schematic: 11.3455 % (at most 10) at ss |
| qproc | slow_cold_high_supply | processor_iqui | missed on the schematic: 10.67721 % (at most 10) at slow_cold_high_supply |
| qproc | slow_cold_high_supply | processor_iret | missed on the schematic: 12.20175 % (at most 10) at slow_cold_high_supply |
| qproc | slow_cold_high_supply | processor_igain | missed on the schematic: 17.00478 % (at most 10) at slow_cold_high_supply |
| qproc | fast_hot_low_supply | processor_iqui | met on the schematic: 6.498426 % (at most 10) at fast_hot_low_supply |
| qproc | fast_hot_low_supply | processor_iret | missed on the schematic: 14.92884 % (at most 10) at fast_hot_low_supply |
| qproc | fast_hot_low_supply | processor_igain | missed on the schematic: 14.06581 % (at most 10) at fast_hot_low_supply |
| qproc | slow_low_passives | processor_iqui | missed on the schematic: 11.06862 % (at most 10) at slow_low_passives |
| qproc | slow_low_passives | processor_iret | missed on the schematic: 10.25692 % (at most 10) at slow_low_passives |
| qproc | slow_low_passives | processor_igain | missed on the schematic: 11.40588 % (at most 10) at slow_low_passives |
| qproc | fast_high_passives | processor_iqui | met on the schematic: 4.790367 % (at most 10) at fast_high_passives |
| qproc | fast_high_passives | processor_iret | missed on the schematic: 15.50622 % (at most 10) at fast_high_passives |
| qproc | fast_high_passives | processor_igain | missed on the schematic: 19.40647 % (at most 10) at fast_high_passives |
