* test multiplexer read accuracy, leakage and VCM read

vdd vdd 0 {vdd}

* Current copies: pfet mirror outputs fed from Norton sources
Iref0 dref0 0 48n
Rref0 dref0 0 100meg
Cref0 dref0 0 1p
Xdiode0 dref0 dref0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcopy0 out0 dref0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense0 out0 iqui 0

Iref1 dref1 0 500n
Rref1 dref1 0 100meg
Cref1 dref1 0 1p
Xdiode1 dref1 dref1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcopy1 out1 dref1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsense1 out1 iret 0

Iref2 dref2 0 1.55u
Rref2 dref2 0 100meg
Cref2 dref2 0 1p
Xdiode2 dref2 dref2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcopy2 out2 dref2 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsense2 out2 igain 0

* Output common mode from a 1 Mohm divider
Rcmtop vdd vcm 2meg
Rcmbot vcm 0 2meg

* Select lines, 20 ns edges through a buffer's output resistance
Vsel0 s0 0 pwl(0 0 200u 0 200.02u {vdd} 400u {vdd} 400.02u 0)
Vsel1 s1 0 pwl(0 0 400u 0 400.02u {vdd} 600u {vdd} 600.02u 0)
Vsel2 s2 0 pwl(0 0 600u 0 600.02u {vdd} 800u {vdd} 800.02u 0)
Vsel3 s3 0 pwl(0 0 800u 0 800.02u {vdd} 1000u {vdd} 1000.02u 0)
Rsel0 s0 sel0 2k
Rsel1 s1 sel1 2k
Rsel2 s2 sel2 2k
Rsel3 s3 sel3 2k

Vsupply vdd vdd_mux 0
Xdut iqui iret igain vcm sel0 sel1 sel2 sel3 tpin vdd_mux 0 test_mux

* Tester: vdd/2 through 1 kohm for the copies, a voltmeter for VCM
Vammeter tpin tester 0
Ctester tester 0 20p
Rmeter tester 0 10g
Rforce tester tswitch 1k
Sforce tswitch tlevel tcontrol 0 tester_relay
Vlevel tlevel 0 {vdd/2}
Vcontrol tcontrol 0 pwl(0 1 800u 1 801u 0 1000u 0 1001u 1)
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
save i(vammeter) i(vsense0) i(vsense1) i(vsense2) i(vsupply) v(tpin) v(vdd) v(xdut.park) v(iqui) v(iret) v(igain)
tran 0.2u 1200u 0 1u

* Average the last 40 us of every slot
meas tran read0 avg i(vammeter) from=355u to=395u
meas tran read1 avg i(vammeter) from=555u to=595u
meas tran read2 avg i(vammeter) from=755u to=795u
meas tran copy0 avg i(vsense0) from=355u to=395u
meas tran copy1 avg i(vsense1) from=555u to=595u
meas tran copy2 avg i(vsense2) from=755u to=795u
meas tran parked0 avg i(vsense0) from=155u to=195u
meas tran parked1 avg i(vsense1) from=155u to=195u
meas tran parked2 avg i(vsense2) from=155u to=195u
meas tran supply avg i(vsupply) from=155u to=195u
meas tran pin0_max max v(iqui) from=150u to=1195u
meas tran pin1_max max v(iret) from=150u to=1195u
meas tran pin2_max max v(igain) from=150u to=1195u
meas tran leak_start avg i(vammeter) from=155u to=195u
meas tran leak_end avg i(vammeter) from=1155u to=1195u
meas tran tpin_vcm avg v(tpin) from=955u to=995u
meas tran park_all_off avg v(xdut.park) from=155u to=195u
meas tran park_max max v(xdut.park) from=150u to=1195u
meas tran park_min min v(xdut.park) from=150u to=1195u

* Report the worst of each
let vhalf = mean(v(vdd)) / 2
let error0 = abs(read0 / copy0 - 1)
let error1 = abs(read1 / copy1 - 1)
let error2 = abs(read2 / copy2 - 1)
compose errors values $&error0 $&error1 $&error2
let err_pct = 100 * vecmax(errors)
let leak0 = abs(leak_start)
let leak1 = abs(leak_end)
compose leaks values $&leak0 $&leak1
let leak_na = 1e9 * vecmax(leaks)
let vcm_err_mv = 1e3 * abs(tpin_vcm - vhalf)
let park_offset_mv = 1e3 * abs(park_all_off - vhalf)
let park_high = abs(park_max - vhalf)
let park_low = abs(park_min - vhalf)
compose parks values $&park_high $&park_low
let park_peak_mv = 1e3 * vecmax(parks)
let shift0 = abs(parked0 / copy0 - 1)
let shift1 = abs(parked1 / copy1 - 1)
let shift2 = abs(parked2 / copy2 - 1)
compose shifts values $&shift0 $&shift1 $&shift2
let copy_shift_pct = 100 * vecmax(shifts)
compose pins values $&pin0_max $&pin1_max $&pin2_max
let pin_margin_mv = 1e3 * (2 * vhalf - 0.25 - vecmax(pins))
let supply_na = 1e9 * supply
let copy0_na = 1e9 * copy0
let copy2_ua = 1e6 * copy2
print copy0_na copy2_ua supply_na
print err_pct leak_na vcm_err_mv park_offset_mv park_peak_mv copy_shift_pct pin_margin_mv
.endc

.end
