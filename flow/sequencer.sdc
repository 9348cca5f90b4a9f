# Sequencer constraints

current_design sequencer

# Constrain the tester clock
# The production tester clocks the sequencer at 100 kHz (10 us). It is
# constrained at 2 us (500 kHz), a fivefold margin, because the slowest
# Liberty view is at 1.28 V and the cell goes down to 1.2 V.
create_clock -name clk -period 2000 [get_ports clk]

# Drive the inputs from the tester
# The tester moves rst_n and test_en up to 400 ns after its clock edge, and
# for hold they are taken to change right at the edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 400 [get_ports {rst_n test_en}]
set_input_delay -clock clk -min 0 [get_ports {rst_n test_en}]

# Load the outputs
# Each select drives the test multiplexer's select inverter and gate drivers,
# up to about 40 fF of gate, and done runs to the pad ring. The last 400 ns
# of the cycle are left to the multiplexer and the tester's strobe.
set_load 0.05 [get_ports {sel[*]}]
set_load 0.1 [get_ports done]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
