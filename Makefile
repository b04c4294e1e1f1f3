# Newdip build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
JOBS ?= 8
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := newdip_bootstrap newdip_cdac newdip_preamp newdip_strongarm newdip_resamp newdip_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist schematic-check levels layout test check bench stage signoff crossings clean review-dr2 review-dr4 review-dr9 review-dr12
CORNER ?= typ
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlist cosim levels

netlist: $(NETLISTS)

# Netlist one leaf cell
# xschem can exit 1 without a netlist when HOME has no .xschem folder, so make it first.
# The symbol beside the schematic sets the order of the .subckt ports.
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; rm -f $@; exit 1; }

# Compare each cell's netlist with its reference, by port order, device and topology
schematic-check: netlist
	$(PYTHON) scripts/check_netlists.py $(CELLS)

# Logic sources
RTL := rtl/newdip_sar.sv rtl/newdip_dpcsn.sv rtl/newdip_lfsr.sv rtl/newdip_clock_gate.sv
COSIM := build/cosim/newdip_cosim.so

.PHONY: cosim logic-bench
cosim: $(COSIM)

# Build the Verilator model for d_cosim
# vlnggen names its library after the first .v source, and the sources here are .sv,
# so it writes a bare ".so" that is renamed.
$(COSIM): rtl/newdip_cosim.sv $(RTL) rtl/newdip.vlt
	@rm -rf build/cosim && mkdir -p build/cosim
	@echo "building the d_cosim model"
	cd build/cosim && ngspice vlnggen ../../rtl/newdip.vlt ../../rtl/newdip_cosim.sv $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -s build/cosim/.so || { tail -20 build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv build/cosim/.so $@

# Run the Icarus benches of the logic
logic-bench:
	@mkdir -p build/logic
	@echo "logic: compiling the DPCSN bench"
	@iverilog -g2012 -o build/logic/dpcsn.vvp tb/dpcsn_tb.sv rtl/newdip_dpcsn.sv
	@echo "logic: compiling the sequencer bench"
	@iverilog -g2012 -o build/logic/sar.vvp tb/sar_tb.sv $(RTL)
	@vvp -n build/logic/dpcsn.vvp | grep -v '\$$finish'
	@vvp -n build/logic/sar.vvp | grep -v '\$$finish'

# Stage and threshold bench input levels
levels: tests/cases/stage_levels.inc tests/cases/threshold_levels.inc

tests/cases/stage_levels.inc: newdip/levels.py scripts/make_stage_levels.py
	$(PYTHON) scripts/make_stage_levels.py $@

tests/cases/threshold_levels.inc: newdip/levels.py scripts/make_stage_levels.py
	$(PYTHON) scripts/make_stage_levels.py $@ --thresholds

# Draw the bootstrapped switch in Magic and write its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/newdip_bootstrap.gds

layout: $(LAYOUT)

$(LAYOUT): layout/newdip_bootstrap.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout: drawing newdip_bootstrap in Magic"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }

# Picture of the drawn switch
doc/plots/newdip_bootstrap_layout.png: $(LAYOUT) scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

# Measurement and model tests
test:
	$(PYTHON) -m pytest -q tests

# Build everything and run the project's own tests
check: all layout test logic-bench schematic-check

# Run one bench at one corner, as in make bench BENCH=loop CORNER=slow
bench: all
	@test -n "$(BENCH)" || { echo "set BENCH, for example make bench BENCH=loop"; exit 1; }
	signoff sim signoff/newdip.toml $(BENCH) --corner $(CORNER) -j 1

# Run the stage bench at the typical corner
stage: all
	signoff sim signoff/newdip.toml stage --corner typ -j 1

# Run the crossed corners one at a time and write their table
# Each signoff sim empties its run folder, so the figures of each crossing are kept apart.
CROSSINGS := ss_1v32_0c ss_1v32_100c ff_1v08_100c ff_1v32_100c tt_1v08_0c ss_bcs_1v08_100c ff_wcs_1v32_0c
CROSSING_BENCHES := sampler comparator loop startup powerdown wakeup
CROSSING_JOBS ?= 4

crossings: all
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  echo "crossings: running $$crossing"; \
	  rm -rf build/crossings/$$crossing && mkdir -p build/crossings/$$crossing; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$crossing -j $(CROSSING_JOBS) \
	    > build/crossings/$$crossing/sim.log 2>&1; \
	  cp build/signoff/crossings.sim.*/spec/wakeup/$$crossing/wake_settling.txt build/crossings/$$crossing/ 2>/dev/null; \
	  grep '^row ' build/crossings/$$crossing/sim.log || echo "crossings: $$crossing printed no rows"; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.md

# Run every signoff configuration whole
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# Review runs outside CI
REVIEW := benches/review/review.toml
REVIEW_CORNERS := typ,slow,cold,fast

# Force the code and amplify, with and without the comparator on the top plates (DR2)
review-dr2: all
	$(PYTHON) benches/review/make_fixture_sources.py build/review/fixture_sources.inc
	signoff sim $(REVIEW) fixture_preamp --corner $(REVIEW_CORNERS) -j 4
	signoff sim $(REVIEW) fixture_bare --corner $(REVIEW_CORNERS) -j 4
	$(PYTHON) benches/review/fixture_compare.py typ slow cold fast

# Move the back-end edge by 0.3 ns either way at slow and fast (DR4)
review-dr4: all
	signoff sim $(REVIEW) backend_edge --corner slow,fast --at backend_shift_ns=-0.3,0,0.3 -j 6
	$(PYTHON) benches/review/backend_edge_compare.py slow fast

# Convert levels 2 mV either side of every comparator threshold at slow (DR9)
# Each slice of the sweep is its own run, numbered from 0 to one less than SWEEP_SLICES of newdip/sweep.py.
DR9_SLICES = $(shell $(PYTHON) -c 'from newdip.sweep import SWEEP_SLICES; print(",".join(map(str, range(SWEEP_SLICES))))')
DR9_OUT ?= build/signoff/review.sim.threshold_sweep

review-dr9: all
	$(PYTHON) benches/review/make_sweep_levels.py build/review/threshold_sweep_levels.inc
	signoff sim $(REVIEW) threshold_sweep --corner slow --at slice=$(DR9_SLICES) --samples 0 -j 2 --out $(DR9_OUT)
	$(PYTHON) benches/review/threshold_sweep_compare.py --runs $(DR9_OUT) slow

# Release power-down on a rising clock edge (DR12)
review-dr12: all
	signoff sim $(REVIEW) wakeup --corner $(REVIEW_CORNERS) --at release_ns=202.5 -j 4

clean:
	rm -rf build
