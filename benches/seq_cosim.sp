Sequencer co-simulation at a 1 MHz clock

.include ../tb/sequencer_cosim.spice

vdd vdd 0 {vdd}

* Tester drivers, 50 ohm with 20 ns edges into pin and wire capacitance
vclk clk_drive 0 pulse(0 {vdd} 0.5u 20n 20n 480n 1u)
rclk clk_drive clk 50
cclk clk 0 2p
vrst rst_drive 0 pwl(0 0 2u 0 2.02u {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 2p
vtest test_drive 0 pwl(0 0 4.2u 0 4.22u {vdd})
rtest test_drive test_en 50
ctest test_en 0 2p

xsequencer clk rst_n test_en sel0 sel1 sel2 sel3 done vdd 0 sequencer_cosim

* Multiplexer select inputs and their wiring
csel0 sel0 0 20f
csel1 sel1 0 20f
csel2 sel2 0 20f
csel3 sel3 0 20f
cdone done 0 20f

.save v(sel0) v(sel1) v(sel2) v(sel3) v(done)
.tran 50n 140u

* Find each slot's edges
.meas tran sel0_rise when v(sel0)={vdd/2} rise=1
.meas tran sel0_fall when v(sel0)={vdd/2} fall=1
.meas tran sel1_rise when v(sel1)={vdd/2} rise=1
.meas tran sel1_fall when v(sel1)={vdd/2} fall=1
.meas tran sel2_rise when v(sel2)={vdd/2} rise=1
.meas tran sel2_fall when v(sel2)={vdd/2} fall=1
.meas tran sel3_rise when v(sel3)={vdd/2} rise=1
.meas tran sel3_fall when v(sel3)={vdd/2} fall=1
.meas tran done_rise when v(done)={vdd/2} rise=1

* Check the levels once the sequence has ended
.meas tran sel_max_end max par('max(max(v(sel0), v(sel1)), max(v(sel2), v(sel3)))') from=136u to=140u
.meas tran done_min_end min v(done) from=136u to=140u

* Score slot widths of 32 clocks and the handovers
.meas tran slot_error_us param='max(max(abs(sel0_fall - sel0_rise - 32u), abs(sel1_fall - sel1_rise - 32u)), max(abs(sel2_fall - sel2_rise - 32u), abs(sel3_fall - sel3_rise - 32u))) * 1e6'
.meas tran handover_us param='max(max(abs(sel1_rise - sel0_fall), abs(sel2_rise - sel1_fall)), max(abs(sel3_rise - sel2_fall), abs(done_rise - sel3_fall))) * 1e6'
.meas tran slots_ok param='(slot_error_us < 0.1) * (handover_us < 0.1) * (sel0_rise > 4.2u) * (sel_max_end < 0.1 * vdd) * (done_min_end > 0.9 * vdd)'

.end
