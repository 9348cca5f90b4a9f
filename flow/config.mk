# Sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export VERILOG_TOP_PARAMS = DWELL 1024
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# Corners
# The kit has no Liberty below 1.28 V, so the cell's low end of 1.2 V itself
# is not characterised. The slow view is ss at 1.28 V and -40 C, which is
# slower than at 0 to 70 C because cold cells are slower at this supply. Its
# longest path takes about 11 ns, half as long again as at 1.35 V. The clock
# is constrained at 2 us, five times faster than the tester's 10 us, so even
# a path ten times slower at 1.2 V meets it. The fast view, ff at 1.65 V and
# -40 C, covers the fresh cell at 1.6 V.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.65

# Route
export OR_SEED = 1
