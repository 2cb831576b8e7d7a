# Whalock build and test

PYTHON   := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL      := $(wildcard rtl/*.sv)
CORNER   ?= tt

.PHONY: all setup netlist rtl layout layout-gds datasheet loop loop-wake trim-null osc model logic flow counter select pump eldet bank leak ring noise noise-plot test unit signoff pending plots crossings clean

all: netlist rtl

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

rtl: build/rtl/whalock_logic.vvp

build/rtl/whalock_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(filter-out %_tb.sv,$(RTL))

# the ring drawn in Magic: DRC, netgen LVS of each drawn leaf and of the assembly (ring.spice without
# its bias), the wire capacitance between cells, and doc/ring_layout.png
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGENRC := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
DRAWN    := csinv ring_mux dummy_mux cap_bank

# the drawing alone, which the layout faults rebuild, and the netlist that benches simulate:
# Magic's flat capacitance extraction of each drawn leaf with its parallel fingers merged
# (whalock.pex, standard library only, so the system python3 runs it in a fault's copy)
layout-gds: netlist
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { tail -30 build/layout/magic.log; exit 1; }
	for cell in $(DRAWN); do \
	    python3 -m whalock.pex build/layout/$$cell.raw.spice build/netlist/$$cell.spice \
	        build/layout/$$cell.pex.spice || exit 1; \
	done

layout: setup netlist layout-gds
	sed -e '/^xbias/d' -e '/^cwire/d' -e 's/^\.subckt ring .*/.subckt whalock_ring ref sel selb b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 vbp vbn vdd vss/' \
	    -e 's/^\.ends ring/.ends whalock_ring/' spice/ring.spice >build/layout/whalock_ring.ref.spice
	cat $(DRAWN:%=build/netlist/%.spice) >>build/layout/whalock_ring.ref.spice
	for cell in $(DRAWN); do \
	    netgen -batch lvs "build/layout/$$cell.lvs.spice $$cell" "build/netlist/$$cell.spice $$cell" \
	        $(NETGENRC) build/layout/$$cell.lvs.out >build/layout/$$cell.netgen.log 2>&1 || exit 1; \
	done
	netgen -batch lvs "build/layout/whalock_ring.lvs.spice whalock_ring" \
	    "build/layout/whalock_ring.ref.spice whalock_ring" $(NETGENRC) build/layout/whalock_ring.lvs.out \
	    >build/layout/whalock_ring.netgen.log 2>&1
	$(PYTHON) -m whalock.layout --cells $(DRAWN) whalock_ring --lvs $(DRAWN) whalock_ring
	klayout -zz -r layout/ring_png.py -rd gds=build/layout/whalock_ring.gds -rd png=doc/ring_layout.png

# CORNER=ff, ss or tt, or a corner's own name (ff_cold, ss_hot, tt)
CORNER_NAME = $(or $(filter tt,$(CORNER)),$(if $(filter ff ff_cold,$(CORNER)),ff_cold),$(if $(filter ss ss_hot,$(CORNER)),ss_hot),$(CORNER))

# LAYOUT=1 simulates the extracted layout of every cell that a configuration gives one
LAYOUT ?= 0
ifeq ($(filter 0 1,$(LAYOUT)),)
$(error LAYOUT must be 0 or 1, not '$(LAYOUT)')
endif
VIEW_DEPS := $(if $(filter 1,$(LAYOUT)),layout)
VIEW      := $(if $(filter 1,$(LAYOUT)),,--schematic)

loop: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml loop --corner $(CORNER_NAME) $(VIEW)

# the wake runs from a real standby entry on transistors too, about 25 CPU-minutes more a corner
loop-wake: setup netlist rtl $(VIEW_DEPS)
	WHALOCK_TRANSISTOR_WAKE=1 signoff sim signoff/whalock.toml loop --corner $(CORNER_NAME) $(VIEW)

# eldet's null from the loop held at trim codes 0 and 31 at lock, at every N, outside CI
TRIM_NULL_N ?= 10,11,12,13,14,15
trim-null: setup netlist rtl $(VIEW_DEPS)
	WHALOCK_TRIM_NULL=$(TRIM_NULL_N) signoff sim signoff/whalock.toml loop --corner $(CORNER_NAME) $(VIEW)

model: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml model --corner $(CORNER_NAME) $(VIEW)

osc counter select pump eldet bank: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml $@ --corner $(CORNER_NAME) $(VIEW)

# standby_refresh runs every corner at 125 C, so CORNER=ff is the fast-hot crossing (ff, 125 C, 1.89 V)
leak: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml leak --corner $(CORNER_NAME) $(VIEW)

# jitter estimate from the drawn ring's extraction, which layout-gds writes without the full LVS
noise: setup netlist layout-gds
	signoff sim signoff/whalock.toml noise --corner $(CORNER_NAME)

# the ring's own configuration, which judges the drawn ring, mux and capacitor bank
ring: setup netlist $(VIEW_DEPS)
	signoff sim signoff/whalock_ring.toml ring --corner $(CORNER_NAME) $(VIEW)

# the Icarus reset test and the cocotb cases around the model, then the logic's flow
logic: setup rtl
	signoff sim signoff/whalock.toml logic
	$(PYTHON) -m benches.flow

# the logic through the stock OpenROAD flow on sky130hd, in build/flow
flow: setup
	$(PYTHON) -m benches.flow

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI (doc/crossings.md)
CROSSING_BENCHES ?= pump counter buffers eldet select osc
CROSSINGS ?= ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
crossings: setup netlist rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 --out build/signoff/crossings

unit: setup netlist rtl
	$(PYTHON) -m pytest -q tests

# The drawn ring's own configuration is short and runs beside the whole sign-off, whose corner
# loops set CI's wall time. Its log follows, and either failing fails the target.
signoff: setup netlist rtl layout
	@mkdir -p build
	signoff run signoff/whalock_ring.toml >build/signoff_ring.log 2>&1 & ring=$$!; \
	signoff run signoff/whalock.toml; whole=$$?; \
	wait $$ring; drawn=$$?; cat build/signoff_ring.log; \
	test $$whole -eq 0 && test $$drawn -eq 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build

# committed PNGs, from the last sign-off run
PLOT_RUN  ?= build/signoff/whalock/spec
PLOT_OSC  ?= tt=$(PLOT_RUN)/osc/tt/command.log ss_hot=$(PLOT_RUN)/osc/ss_hot/command.log ff_cold=$(PLOT_RUN)/osc/ff_cold/command.log
PLOT_LOOP ?= $(PLOT_RUN)/loop/tt/locked_n12.txt
# doc/datasheet.md from the last sign-off run (make signoff or .ci/run) in build/signoff
DATASHEET_RUN ?= the sign-off run in build/signoff of commit $(shell git rev-parse --short HEAD 2>/dev/null)
datasheet: setup
	$(PYTHON) -m tools.datasheet --signoff build/signoff --run "$(DATASHEET_RUN)" --out doc/datasheet.md

plots: setup
	$(PYTHON) -m tools.figures --osc $(PLOT_OSC) --loop $(PLOT_LOOP) --n 12

# doc/phase_noise.png from the last make noise at tt
PLOT_NOISE ?= build/signoff/whalock.sim.noise/spec/noise/tt/phase_noise.txt
noise-plot: setup
	$(PYTHON) -m tools.noise_figure $(PLOT_NOISE) doc/phase_noise.png
