# ==============================================================================
# Makefile -- mobilekey benches, tests and sign-off
# ==============================================================================

CORNER  ?= tt
VDD     ?= 1.8
TEMP    ?= 27
SEEDS   ?= 16
PYTHON  ?= python3
CONFIG  := signoff/mobilekey.toml
COSIM   := build/cosim

.PHONY: all rtl sim mc skew wake-offsets test unit signoff pending layout layout-views layout-plot extract model logic logic-reset logic-bench logic-compare clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(COSIM)/mobilekey_macro_host.vvp

HOST := rtl/mobilekey_sequencer.sv benches/cosim/mobilekey_macro_host.sv benches/cosim/mobilekey_macro_clock.sv

$(COSIM)/mobilekey_macro_host.vvp: $(HOST)
	mkdir -p $(COSIM)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Process names map to the sign-off corner of that process
corner_of = $(or $(filter $(1),tt),$(if $(filter ss sf,$(1)),$(1)_cold),$(if $(filter ff fs,$(1)),$(1)_hot),$(1))

sim: rtl layout-views
	signoff sim $(CONFIG) macro --corner $(call corner_of,$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP) -j 2 --out build/sim
	$(PYTHON) -m mobilekey.plot_macro build/sim build/sim/macro_waveforms.png

mc: rtl layout-views
	signoff sim $(CONFIG) stats --corner $(call corner_of,$(CORNER)) --samples $(SEEDS) --out build/mc
	$(PYTHON) -m mobilekey.mc_table build/mc

# Side A pull-up lines 0.2 ns ahead of side B, then behind, against make mc.
# Each skew runs in a copy of the sources under build/, so the committed
# stimulus is never rewritten.
skew: mc
	for skew in 0.2 -0.2; do \
	    copy=build/skew_$$skew; rm -rf $$copy && mkdir -p $$copy/build && \
	    cp -r benches spice signoff mobilekey $$copy/ && \
	    ln -s $(CURDIR)/build/layout $$copy/build/layout && \
	    $(PYTHON) -m mobilekey.stimulus $$skew > $$copy/benches/stats_stimulus.inc && \
	    (cd $$copy && signoff sim $(CONFIG) stats --corner $(call corner_of,$(CORNER)) \
	        --samples $(SEEDS) --out run) > $$copy.log 2>&1 && \
	    grep "^row" $$copy.log || exit 1; \
	done
	$(PYTHON) -m mobilekey.mc_table build/mc build/skew_0.2/run build/skew_-0.2/run

# PD released 0.1, 2 and 19 ns after a clock edge, at ss_cold
wake-offsets:
	mkdir -p $(COSIM)
	for offset in 0.1 2 19; do \
	    iverilog -g2012 -DRELEASE_OFFSET=$$offset -o $(COSIM)/mobilekey_macro_host.vvp $(HOST) && \
	    signoff sim $(CONFIG) macro --corner ss_cold --out build/wake_$$offset \
	        > build/wake_$$offset.log 2>&1 && \
	    echo "release $$offset ns after the edge:" && grep "row wake" build/wake_$$offset.log || exit 1; \
	done
	$(MAKE) -B rtl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl layout-views unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, the tile first because the macro simulates its extraction
signoff: rtl layout-views
	signoff run $(TILE)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Perturbation and noise runs of the cell and the response model at one corner,
# then a PNG of its flip rates, against a stats run where STATS names its folder
# (make model CORNER=tt STATS=build/mc)
MODEL   := build/model
STATS   ?=

model:
	signoff sim $(CONFIG) model --corner $(call corner_of,$(CORNER)) --out $(MODEL)
	$(PYTHON) -m mobilekey.plot_model $(MODEL)/spec/model/$(call corner_of,$(CORNER)) \
	    $(MODEL)/model_flip_$(call corner_of,$(CORNER)).png $(if $(STATS),--stats $(STATS))

# ------------------------------------------------------------------------------
# Sequencer logic
# ------------------------------------------------------------------------------

LOGIC := build/logic

logic: logic-reset logic-bench flow

logic-reset:
	benches/logic/run_logic.sh reset $(LOGIC)

logic-bench:
	benches/logic/run_logic.sh bench $(LOGIC)

# The last commit with the revision 2 sequencer, run against the present one
# with SCRAMBLE tied to 0. It needs the project's git history.
SEQUENCER_BASE ?= c07cbcb

logic-compare:
	benches/logic/run_logic.sh compare $(LOGIC) $(SEQUENCER_BASE)

# The routed netlist of make flow, timed from its SPEF at the slow and fast corners
.PHONY: logic-gates
logic-gates:
	benches/logic/run_gates.sh build/gates

# ------------------------------------------------------------------------------
# Tile layout
# ------------------------------------------------------------------------------

MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT   := klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
TILE      := signoff/mobilekey_tile.toml
TILE_GDS  := build/layout/mobilekey_tile.gds

layout-views:
	$(MAGIC) layout/mobilekey_tile.tcl < /dev/null
	test -s build/layout/mobilekey_tile.mag && test -s $(TILE_GDS)

# Magic's full rules and the kit's KLayout deck, through signoff
layout: layout-views
	signoff run $(TILE) --only drc -j 2

# Capacitance and the netgen match, then the KLayout deck on the GDS itself
extract: layout-views
	signoff extract $(TILE) mobilekey_tile
	$(KLAYOUT) -rd input=$(CURDIR)/$(TILE_GDS) -rd report=$(CURDIR)/build/layout/klayout_drc.lyrdb -rd topcell=mobilekey_tile \
	    -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > build/layout/klayout_drc.log
	@count=$$(grep -c "<item>" build/layout/klayout_drc.lyrdb); \
	    echo "KLayout DRC of $(TILE_GDS): $$count violations"; test "$$count" -eq 0

layout-plot: layout-views
	$(PYTHON_EXE) layout/plot_gds.py tile $(TILE_GDS) build/layout/tile_layout.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

.PHONY: crossings
crossings:
	mkdir -p build/crossings
	$(PYTHON) -m mobilekey.crossings run build/crossings 2

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_GDS := build/flow/results/sky130hd/mobilekey_sequencer/base/6_final.gds

.PHONY: flow flow-plot
flow:
	$(PYTHON) flow/run_flow.py

$(FLOW_GDS): rtl/mobilekey_sequencer.sv flow/config.mk flow/constraint.sdc flow/run_flow.py \
           flow/sequencer_energy.py benches/logic/mobilekey_sequencer_energy.sv benches/cosim/mobilekey_macro_host.sv
	$(PYTHON) flow/run_flow.py

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot_gds.py routed $(FLOW_GDS) build/flow/sequencer_layout.png
