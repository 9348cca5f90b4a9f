# iserend

SIGNOFF ?= signoff
JOBS ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := func gain bw thd iq floor

.PHONY: all build results test tcltests signoff clean

all: results

# co-simulation image of the sequencer, DWELL of 32 clocks
build: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Wall -s sequencer -P sequencer.DWELL=32 -o $@ $<

# main benches at the typical corner, with a results table
results: build
	$(SIGNOFF) sim signoff/iserend.toml $(MAIN_BENCHES) --corner tt -j $(JOBS)

# what CI runs
test: build
	tclsh tests/ci.tcl -jobs $(JOBS) $(CONFIGS)

tcltests:
	tclsh tests/run_tests.tcl

clean:
	rm -rf build spec
