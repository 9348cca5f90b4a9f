# iserend

SIGNOFF ?= signoff
JOBS ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := func gain bw thd iq floor
BLOCK_BENCHES := path qproc qgain mux
CROSSINGS := slow_cold_low_supply slow_cold_high_supply fast_hot_low_supply slow_low_passives fast_high_passives

.PHONY: all build layout plots curves thd-grid flow results test tcltests crossings signoff clean

all: results

# co-simulation image of the sequencer, DWELL of 32 clocks, and the compiled model
build: build/sequencer_cosim.vvp build/iserend.osdi

build/sequencer_cosim.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Wall -s sequencer -P sequencer.DWELL=32 -o $@ $<

build/iserend.osdi: model/iserend.va
	mkdir -p build
	openvaf $< -o $@

# processor layout, drawn by Magic with the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/qprocessor.gds build/extracted/qprocessor.merged.spice

build/layout/qprocessor.gds: layout/qprocessor.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/qprocessor.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	grep -E '^(draw_|layout:)' build/layout/magic.log
	test -s $@

# extraction with the unit fingers merged, which the benches simulate
build/extracted/qprocessor.merged.spice: build/layout/qprocessor.gds layout/merge_parallel.tcl
	$(SIGNOFF) extract layout/extract.toml qprocessor
	tclsh layout/merge_parallel.tcl build/extracted/qprocessor.spice $@

# picture of the drawn processor and the datasheet curves for the docs
# The curves are drawn from the committed CSVs, which only `make curves` rewrites.
CURVE_PLOTS := doc/gain_vc.png doc/response.png doc/floor.png

plots: doc/qprocessor.png $(CURVE_PLOTS)

doc/qprocessor.png: build/layout/qprocessor.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/gain_vc.png doc/response.png doc/floor.png: doc/%.png: doc/data/%.csv benches/plots.tcl
	tclsh benches/plots.tcl $*

# gain, bw and floor benches at tt, ss and ff, collected into doc/data
curves: build layout
	tclsh benches/curves.tcl -jobs 2

# THD over gain, input level and load on the model, at one corner
CORNER ?= tt
thd-grid: build layout
	tclsh benches/thd_grid.tcl -corner $(CORNER)
	tclsh benches/plots.tcl -corner $(CORNER) thd_grid

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/run_flow.tcl

# main benches at the typical corner, with a results table
# A missed row still exits 0 here; a bench that gave no figure does not.
results: build layout
	-$(SIGNOFF) sim signoff/iserend.toml $(MAIN_BENCHES) --corner tt -j $(JOBS)
	@table=build/signoff/iserend.sim.$(subst $() $(),+,$(MAIN_BENCHES))/spec/table.md; \
	echo; cat $$table; \
	if grep -q 'not measured' $$table; then echo "results: a bench gave no figure"; exit 1; fi

# what CI runs
test: build layout
	tclsh tests/ci.tcl -jobs $(JOBS) $(CONFIGS)

tcltests:
	tclsh tests/run_tests.tcl

# block benches at the crossings of the supply, temperature and passives ranges
crossings: build layout
	tclsh benches/crossings.tcl -jobs $(JOBS) -benches '$(BLOCK_BENCHES)' -corners '$(CROSSINGS)'

clean:
	rm -rf build spec
