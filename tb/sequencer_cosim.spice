* Sequencer co-simulation

.subckt sequencer_cosim clk rst_n test_en sel0 sel1 sel2 sel3 done vdd vss

* Sample the tester inputs at half supply
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(test_en vss)] [clk_d rst_n_d test_en_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the RTL in Icarus, compiled with DWELL = 32
* The select bus leaves most significant bit first, as the module declares it.
alogic [clk_d rst_n_d test_en_d] [sel3_d sel2_d sel1_d sel0_d done_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]

* Drive the output cells with 20 ns edges
aoutputs [sel0_d sel1_d sel2_d sel3_d done_d]
+ [%vd(sel0_a vss) %vd(sel1_a vss) %vd(sel2_a vss) %vd(sel3_a vss) %vd(done_a vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20n t_fall=20n input_load=1e-15

* Output cells of the routed block
xsel0 sel0_a vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_a vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 sel2_a vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xsel3 sel3_a vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
xdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends sequencer_cosim
