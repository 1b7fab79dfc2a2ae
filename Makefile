# Kimro build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all counter channel reset test signoff setup plots layout layout-plot clean

all: counter

# Counter for d_cosim
counter: $(BUILD)/counter/kimro_counter.vvp

$(BUILD)/counter/kimro_counter.vvp: rtl/kimro_counter.sv benches/counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s kimro_counter_cosim -o $@ rtl/kimro_counter.sv benches/counter_cosim.sv

# Drawn core, rebuilt every time so that a patched script is always drawn
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	mkdir -p $(BUILD)/layout
	klayout -zz -r layout/core.py -rd output=$(BUILD)/layout/kimro_core.gds

# Picture of the drawn core for the documents
layout-plot: layout
	klayout -zz -r layout/plot_core.py -rd gds=$(BUILD)/layout/kimro_core.gds -rd image=doc/plots/core_layout.png

# Main job: the channel at 1 uA, typical corner
channel: counter
	$(SIGNOFF) sim signoff/kimro.toml channel --corner typ

# Conversion blocks alone against a bench current sink
reset:
	$(SIGNOFF) sim signoff/kimro.toml reset --corner typ

# Project tests
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest

test: setup
	$(PYTHON) -m pytest -v tests

# Whole sign-off, every configuration, timed
# Every configuration runs even after one fails, and the target fails after.
signoff: counter layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff: run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

# Plots for the documents, generated from a fresh channel run
plots: channel
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/plot_channel.py build/signoff/kimro.sim.channel/spec/channel/typ/chan.txt \
	  doc/plots/channel_typ.png \
	  --label "Channel bench, typ, schematic (signoff sim channel): 100 nA, then 1 uA from 220 us"

clean:
	rm -rf $(BUILD) spec
