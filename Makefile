# Whalock build and test

PYTHON   := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL      := $(wildcard rtl/*.sv)
CORNER   ?= tt

.PHONY: all setup netlist rtl layout loop loop-wake osc model logic counter select pump eldet bank leak ring test unit signoff pending plots crossings clean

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

# CORNER=ff, ss or tt, or a corner's own name (ff_cold, ss_hot, tt)
CORNER_NAME = $(or $(filter tt,$(CORNER)),$(if $(filter ff ff_cold,$(CORNER)),ff_cold),$(if $(filter ss ss_hot,$(CORNER)),ss_hot),$(CORNER))

# LAYOUT=1 simulates the extracted layout of every cell that a configuration gives one
LAYOUT ?= 0
ifeq ($(filter 0 1,$(LAYOUT)),)
$(error LAYOUT must be 0 or 1, not '$(LAYOUT)')
endif
VIEW_DEPS := $(if $(filter 1,$(LAYOUT)),layout)
VIEW      := $(if $(filter 1,$(LAYOUT)),,--schematic)
DRAWN     := csinv ring_mux dummy_mux cap_bank

# checks that the drawn cells' GDS are there, and draws nothing
layout:
	@for cell in $(DRAWN); do \
	    test -s build/layout/$$cell.gds || { echo "make layout: build/layout/$$cell.gds is missing, and this rule does not draw it" >&2; exit 1; }; \
	done

loop: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml loop --corner $(CORNER_NAME) $(VIEW)

# the wake runs from a real standby entry on transistors too, about an hour of CPU a corner
loop-wake: setup netlist rtl $(VIEW_DEPS)
	WHALOCK_TRANSISTOR_WAKE=1 signoff sim signoff/whalock.toml loop --corner $(CORNER_NAME) $(VIEW)

model: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml model --corner $(CORNER_NAME) $(VIEW)

osc counter select pump eldet bank: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml $@ --corner $(CORNER_NAME) $(VIEW)

# standby_refresh runs every corner at 125 C, so CORNER=ff is the fast-hot crossing (ff, 125 C, 1.89 V)
leak: setup netlist rtl $(VIEW_DEPS)
	signoff sim signoff/whalock.toml leak --corner $(CORNER_NAME) $(VIEW)

# the ring's own configuration, which judges the drawn ring, mux and capacitor bank
ring: setup netlist $(VIEW_DEPS)
	signoff sim signoff/whalock_ring.toml ring --corner $(CORNER_NAME) $(VIEW)

# the Icarus reset test and the cocotb cases around the model
logic: setup rtl
	signoff sim signoff/whalock.toml logic

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI (doc/crossings.md)
CROSSING_BENCHES ?= pump counter buffers eldet select osc
CROSSINGS ?= ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
crossings: setup netlist rtl
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 --out build/signoff/crossings

unit: setup netlist rtl
	$(PYTHON) -m pytest -q tests

signoff: setup netlist rtl
	signoff run signoff/whalock.toml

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
plots: setup
	$(PYTHON) -m tools.figures --osc $(PLOT_OSC) --loop $(PLOT_LOOP) --n 12
