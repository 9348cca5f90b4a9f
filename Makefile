# iserend

SIGNOFF ?= signoff
JOBS ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := func gain bw thd iq floor
BLOCK_BENCHES := path qproc mux
CROSSINGS := slow_cold_low_supply slow_cold_high_supply fast_hot_low_supply slow_low_passives fast_high_passives

.PHONY: all build results test tcltests crossings signoff clean

all: results

# co-simulation image of the sequencer, DWELL of 32 clocks
build: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Wall -s sequencer -P sequencer.DWELL=32 -o $@ $<

# main benches at the typical corner, with a results table
# A missed row still exits 0 here; a bench that gave no figure does not.
results: build
	-$(SIGNOFF) sim signoff/iserend.toml $(MAIN_BENCHES) --corner tt -j $(JOBS)
	@table=build/signoff/iserend.sim.$(subst $() $(),+,$(MAIN_BENCHES))/spec/table.md; \
	echo; cat $$table; \
	if grep -q 'not measured' $$table; then echo "results: a bench gave no figure"; exit 1; fi

# what CI runs
test: build
	tclsh tests/ci.tcl -jobs $(JOBS) $(CONFIGS)

tcltests:
	tclsh tests/run_tests.tcl

# block benches at the crossings of the supply, temperature and passives ranges
crossings: build
	tclsh benches/crossings.tcl -jobs $(JOBS) -benches '$(BLOCK_BENCHES)' -corners '$(CROSSINGS)'

clean:
	rm -rf build spec
