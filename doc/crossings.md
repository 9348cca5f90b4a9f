# Crossings

Written by benches/crossings.tcl (`make crossings`), with the processor simulated from its extracted layout and the other blocks from their schematics. The path, qproc, qgain, mux benches ran once at each of the 5 crossings in the table below and at no other crossing, and no other bench ran here. The string's bandwidth at the supply and temperature ends is judged by the bandwidth_crossings row of the signoff run, not in this record.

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
| vout_pp | 0.89099 | 0.9537 | 0.99045 | 0.8912 | 1.0585 |
| cm_avg | 0.59892 | 0.79703 | 0.5962 | 0.59892 | 0.79423 |
| supply | -0.00066148 | -0.00081856 | -0.00079777 | -0.00066217 | -0.00097793 |
| thd_pct | 1.9509 | 1.5431 | 1.7089 | 1.9605 | 1.3404 |

## qproc

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| env | 5.6217e-08..3.9547e-07 | 5.6217e-08..3.9547e-07 | 5.72e-08..3.9635e-07 | 5.6217e-08..3.9547e-07 | 5.72e-08..3.9635e-07 |
| bias | 8.6012e-08..8.6013e-08 | 8.6011e-08..8.6013e-08 | 8.698e-08..8.698e-08 | 8.6013e-08..8.6013e-08 | 8.698e-08..8.698e-08 |
| quiescent | 3.6532e-09..1.1392e-06 | 3.2745e-09..1.0874e-06 | 3.4514e-09..1.0982e-06 | 3.6514e-09..1.1386e-06 | 3.1447e-09..1.0369e-06 |
| quiescent_low | 3.577e-09..1.119e-06 | 3.1409e-09..1.0545e-06 | 3.3715e-09..1.0774e-06 | 3.5753e-09..1.1185e-06 | 3.0038e-09..1.003e-06 |
| quiescent_copy | 3.7233e-09..1.156e-06 | 3.3248e-09..1.0993e-06 | 3.5165e-09..1.1149e-06 | 3.7227e-09..1.1567e-06 | 3.1901e-09..1.0474e-06 |
| gain | 1.1101e-07..7.9104e-07 | 1.2631e-07..8.9901e-07 | 1.3046e-07..9.2545e-07 | 1.1127e-07..7.9166e-07 | 1.462e-07..1.0371e-06 |
| return_p | 3.6559e-08..1.7934e-06 | 3.707e-08..1.9602e-06 | 3.9425e-08..1.8285e-06 | 3.6559e-08..1.7934e-06 | 4.0146e-08..2.1017e-06 |
| return_n | 3.6559e-08..1.7934e-06 | 3.707e-08..1.9601e-06 | 3.9425e-08..1.8285e-06 | 3.6559e-08..1.7934e-06 | 4.0146e-08..2.1018e-06 |
| iq_ua | 3.4022e-06..3.4022 | 3.8237e-06..3.8237 | 3.8814e-06..3.8814 | 3.4917e-06..3.4917 | 4.2217e-06..4.2217 |
| limit | 1.5579e-6 | 1.6152e-6 | 1.5744e-6 | 1.5579e-6 | 1.6311e-6 |
| limit_low | 1.5303e-6 | 1.5656e-6 | 1.5645e-6 | 1.5303e-6 | 1.5924e-6 |
| before | 2.5736e-08..1.7979e-07 | 2.3046e-08..1.6282e-07 | 2.2974e-08..1.6164e-07 | 2.5735e-08..1.7974e-07 | 2.0843e-08..1.473e-07 |
| after | 5.6753e-08..3.5407e-07 | 5.0954e-08..3.2373e-07 | 5.017e-08..3.2231e-07 | 5.6756e-08..3.5404e-07 | 4.5571e-08..2.9525e-07 |
| peak | 4.7166e-09..3.7529e-07 | 4.2122e-09..3.3475e-07 | 4.4085e-09..3.3658e-07 | 4.7159e-09..3.7578e-07 | 3.9981e-09..3.0132e-07 |
| final | 4.7166e-9 | 4.2121e-9 | 4.4081e-9 | 4.7159e-9 | 3.9974e-9 |
| t_low | 0.00065888 | 0.00066358 | 0.00067354 | 0.00065834 | 0.00067902 |
| iqui_err_pct | 11.659 | 10.652 | 6.5155 | 11.599 | 4.7876 |
| iqui_t_err_pct | 8.4789 | 5.4207 | 3.059 | 8.3837 | 2.2414 |
| iret_err_pct | 10.953 | 13.117 | 14.037 | 10.84 | 14.785 |
| iqui_limit_na | 1557.9 | 1615.2 | 1574.4 | 1557.9 | 1631.1 |
| iqui_limit_low_na | 1530.3 | 1565.6 | 1564.5 | 1530.3 | 1592.4 |
| iqui_overshoot_pct | 12.175 | 6.8462 | 8.8792 | 12.473 | 4.1038 |
| iqui_settle_us | 58.884 | 63.585 | 73.54 | 58.344 | 79.025 |

## qgain

| Figure | slow_cold_low_supply | slow_cold_high_supply | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| bias | 8.6013e-8 | 8.6013e-8 | 8.698e-8 | 8.6013e-8 | 8.698e-8 |
| gain | 1.1015e-07..7.618e-07 | 1.2552e-07..8.6739e-07 | 1.2943e-07..8.9504e-07 | 1.1022e-07..7.6242e-07 | 1.4541e-07..1.004e-06 |
| in_p | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| in_n | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 | 4e-09..4e-08 |
| out_p | 3.8536e-07..4.7067e-07 | 4.1804e-07..5.1005e-07 | 4.6172e-07..5.1864e-07 | 3.8536e-07..4.7067e-07 | 4.9544e-07..5.5622e-07 |
| out_n | 3.8536e-07..4.7067e-07 | 4.1804e-07..5.1005e-07 | 4.6172e-07..5.1864e-07 | 3.8536e-07..4.7067e-07 | 4.9544e-07..5.5622e-07 |
| out_ref | 1.1076e-07..7.7531e-07 | 1.2006e-07..8.4081e-07 | 1.2826e-07..9.0015e-07 | 1.1076e-07..7.7531e-07 | 1.3759e-07..9.6565e-07 |
| igain_err_pct | 8.8288 | 14.45 | 14.769 | 8.9039 | 20.221 |
| igain_sim_err_pct | 1.7429 | 4.5515 | 0.91226 | 1.6626 | 5.6809 |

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
| qproc | slow_cold_low_supply | processor_iqui | missed: 11.65907 % (at most 10) at ss |
| qproc | slow_cold_low_supply | processor_iret | missed: 10.95343 % (at most 10) at ss |
| qproc | slow_cold_high_supply | processor_iqui | missed: 10.65191 % (at most 10) at slow_cold_high_supply |
| qproc | slow_cold_high_supply | processor_iret | missed: 13.11706 % (at most 10) at slow_cold_high_supply |
| qproc | fast_hot_low_supply | processor_iqui | met: 6.515468 % (at most 10) at fast_hot_low_supply |
| qproc | fast_hot_low_supply | processor_iret | missed: 14.03714 % (at most 10) at fast_hot_low_supply |
| qproc | slow_low_passives | processor_iqui | missed: 11.59907 % (at most 10) at slow_low_passives |
| qproc | slow_low_passives | processor_iret | missed: 10.83985 % (at most 10) at slow_low_passives |
| qproc | fast_high_passives | processor_iqui | met: 4.787561 % (at most 10) at fast_high_passives |
| qproc | fast_high_passives | processor_iret | missed: 14.78545 % (at most 10) at fast_high_passives |
| qgain | slow_cold_low_supply | processor_igain | met on the schematic: 8.828804 % (at most 10) at ss |
| qgain | slow_cold_high_supply | processor_igain | missed on the schematic: 14.45003 % (at most 10) at slow_cold_high_supply |
| qgain | fast_hot_low_supply | processor_igain | missed on the schematic: 14.7687 % (at most 10) at fast_hot_low_supply |
| qgain | slow_low_passives | processor_igain | met on the schematic: 8.903918 % (at most 10) at slow_low_passives |
| qgain | fast_high_passives | processor_igain | missed on the schematic: 20.22099 % (at most 10) at fast_high_passives |
