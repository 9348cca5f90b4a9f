# Crossings

Written by benches/crossings.tcl (`make crossings`), with the processor simulated from its extracted layout and the other blocks from their schematics. Each block bench ran once at each crossing of the supply, temperature and passives ranges that the three signed-off corners leave out.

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
| vout_pp | 0.87079 | 0.91292 | 0.99285 | 0.8709 | 1.0398 |
| cm_avg | 0.59891 | 0.79703 | 0.5962 | 0.59892 | 0.79423 |
| supply | -0.00067531 | -0.00082266 | -0.00081319 | -0.00067596 | -0.00098192 |
| thd_pct | 2.3708 | 1.8648 | 1.9675 | 2.3791 | 1.5457 |

## qproc

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| env | 5.6217e-08..3.9547e-07 | 5.6217e-08..3.9547e-07 | 5.72e-08..3.9635e-07 | 5.6217e-08..3.9547e-07 | 5.72e-08..3.9635e-07 |
| bias | 8.6013e-08..8.6013e-08 | 8.6013e-08..8.6014e-08 | 8.698e-08..8.6981e-08 | 8.6013e-08..8.6013e-08 | 8.698e-08..8.6983e-08 |
| quiescent | 3.1203e-09..1.0425e-06 | 2.832e-09..9.9717e-07 | 3.0604e-09..1.0456e-06 | 3.119e-09..1.0421e-06 | 2.8257e-09..9.9507e-07 |
| quiescent_low | 3.0513e-09..1.0241e-06 | 2.7071e-09..9.6644e-07 | 2.986e-09..1.026e-06 | 3.0499e-09..1.0237e-06 | 2.6916e-09..9.6296e-07 |
| quiescent_copy | 3.18e-09..1.058e-06 | 2.8753e-09..1.0082e-06 | 3.118e-09..1.0615e-06 | 3.1799e-09..1.0587e-06 | 2.8663e-09..1.0052e-06 |
| gain | 1.2335e-07..9.1768e-07 | 1.3892e-07..1.0306e-06 | 1.373e-07..1.0403e-06 | 1.2363e-07..9.1838e-07 | 1.5221e-07..1.1508e-06 |
| return_p | 3.6581e-08..1.791e-06 | 3.71e-08..1.9628e-06 | 3.9445e-08..1.8251e-06 | 3.6581e-08..1.791e-06 | 4.0163e-08..2.104e-06 |
| return_n | 3.6581e-08..1.791e-06 | 3.71e-08..1.9628e-06 | 3.9445e-08..1.8251e-06 | 3.6581e-08..1.791e-06 | 4.0163e-08..2.1039e-06 |
| iq_ua | 3.7472e-06..3.7472 | 4.1834e-06..4.1833 | 4.1964e-06..4.1964 | 3.8368e-06..3.8368 | 4.5347e-06..4.5347 |
| limit | 1.5578e-6 | 1.6151e-6 | 1.5733e-6 | 1.5579e-6 | 1.6314e-6 |
| limit_low | 1.5303e-6 | 1.5656e-6 | 1.5662e-6 | 1.5303e-6 | 1.5931e-6 |
| before | 2.2038e-08..1.6268e-07 | 1.9971e-08..1.4859e-07 | 2.037e-08..1.5377e-07 | 2.2039e-08..1.6264e-07 | 1.8724e-08..1.4158e-07 |
| after | 4.8696e-08..3.2126e-07 | 4.4231e-08..2.9589e-07 | 4.4514e-08..3.0668e-07 | 4.8704e-08..3.2124e-07 | 4.0958e-08..2.8377e-07 |
| peak | 4.0291e-09..3.3478e-07 | 3.6431e-09..3.0176e-07 | 3.9083e-09..3.18e-07 | 4.029e-09..3.3582e-07 | 3.5915e-09..2.8811e-07 |
| final | 4.0289e-9 | 3.6428e-9 | 3.9074e-9 | 4.0288e-9 | 3.5903e-9 |
| t_low | 0.00066669 | 0.00067112 | 0.00068099 | 0.00066616 | 0.00068571 |
| iqui_err_pct | 11.399 | 11.724 | 6.3958 | 11.37 | 5.3284 |
| iqui_t_err_pct | 7.7441 | 6.2383 | 2.9335 | 7.6516 | 2.2832 |
| iret_err_pct | 10.372 | 12.095 | 15.53 | 10.262 | 16.211 |
| iqui_limit_na | 1557.8 | 1615.1 | 1573.3 | 1557.9 | 1631.4 |
| iqui_limit_low_na | 1530.3 | 1565.6 | 1566.2 | 1530.3 | 1593.1 |
| iqui_overshoot_pct | 8.5275 | 3.9838 | 7.4015 | 9.1944 | 3.0546 |
| iqui_settle_us | 66.688 | 71.118 | 80.987 | 66.159 | 85.713 |

## qgain

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| bias | 8.6013e-8 | 8.6013e-8 | 8.698e-8 | 8.6013e-8 | 8.698e-8 |
| gain | 1.223e-07..8.8355e-07 | 1.3795e-07..9.9411e-07 | 1.3613e-07..1.0053e-06 | 1.2238e-07..8.8425e-07 | 1.5128e-07..1.1133e-06 |
| in_p | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| in_n | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| out_p | 4.5674e-07..5.1108e-07 | 4.908e-07..5.4858e-07 | 5.1312e-07..5.499e-07 | 4.5674e-07..5.1108e-07 | 5.4503e-07..5.8377e-07 |
| out_n | 4.5674e-07..5.1108e-07 | 4.908e-07..5.4858e-07 | 5.1312e-07..5.499e-07 | 4.5674e-07..5.1108e-07 | 5.4503e-07..5.8377e-07 |
| out_ref | 1.2304e-07..8.9923e-07 | 1.3215e-07..9.6563e-07 | 1.3485e-07..1.0102e-06 | 1.2304e-07..8.9923e-07 | 1.4323e-07..1.0723e-06 |
| igain_err_pct | 11.283 | 16.942 | 13.841 | 11.354 | 19.171 |
| igain_sim_err_pct | 1.7439 | 4.3852 | 0.9475 | 1.6663 | 5.6196 |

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
| qproc | slow_cold_low_supply | processor_iqui | missed: 11.39878 % (at most 10) at ss |
| qproc | slow_cold_low_supply | processor_iret | missed: 10.3719 % (at most 10) at ss |
| qproc | slow_cold_high_supply | processor_iqui | missed: 11.72353 % (at most 10) at slow_cold_high_supply |
| qproc | slow_cold_high_supply | processor_iret | missed: 12.09539 % (at most 10) at slow_cold_high_supply |
| qproc | fast_hot_low_supply | processor_iqui | met: 6.395771 % (at most 10) at fast_hot_low_supply |
| qproc | fast_hot_low_supply | processor_iret | missed: 15.52971 % (at most 10) at fast_hot_low_supply |
| qproc | slow_low_passives | processor_iqui | missed: 11.3702 % (at most 10) at slow_low_passives |
| qproc | slow_low_passives | processor_iret | missed: 10.26236 % (at most 10) at slow_low_passives |
| qproc | fast_high_passives | processor_iqui | met: 5.328364 % (at most 10) at fast_high_passives |
| qproc | fast_high_passives | processor_iret | missed: 16.21107 % (at most 10) at fast_high_passives |
| qgain | slow_cold_low_supply | processor_igain | missed on the schematic: 11.28316 % (at most 10) at ss |
| qgain | slow_cold_high_supply | processor_igain | missed on the schematic: 16.94222 % (at most 10) at slow_cold_high_supply |
| qgain | fast_hot_low_supply | processor_igain | missed on the schematic: 13.84109 % (at most 10) at fast_hot_low_supply |
| qgain | slow_low_passives | processor_igain | missed on the schematic: 11.35409 % (at most 10) at slow_low_passives |
| qgain | fast_high_passives | processor_igain | missed on the schematic: 19.17119 % (at most 10) at fast_high_passives |
