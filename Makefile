# Newdip build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
JOBS ?= 8
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := newdip_bootstrap newdip_cdac newdip_preamp newdip_strongarm newdip_resamp newdip_bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist levels test check bench stage signoff crossings clean
CORNER ?= typ
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlist cosim levels

netlist: $(NETLISTS)

# Netlist one leaf cell
# xschem can exit 1 without a netlist when HOME has no .xschem folder, so make it first.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; rm -f $@; exit 1; }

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

# Measurement and model tests
test:
	$(PYTHON) -m pytest -q tests

# Build everything and run the project's own tests
check: all test logic-bench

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

clean:
	rm -rf build
