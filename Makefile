# Kimro build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all counter counter-bench channel reset flow test signoff setup plots layout layout-plot rules crossings leak worst-seeds linearity supply-noise clean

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

# The specification's own measurement of LU.b and the wide-line spacing
rules: layout
	klayout -zz -r layout/rules.py -rd gds=$(BUILD)/layout/kimro_core.gds

# Main job: the channel at 1 uA, typical corner
channel: counter layout
	$(SIGNOFF) sim signoff/kimro.toml channel --corner typ

# Counter bench and reset test in Icarus, against the model's pulses
counter-bench:
	$(SIGNOFF) sim signoff/kimro.toml counter --corner typ

# Conversion blocks alone against a bench current sink
reset:
	$(SIGNOFF) sim signoff/kimro.toml reset --corner typ

# Counter through the stock flow, timed at the slow and fast Liberty corners
flow:
	$(SIGNOFF) sim signoff/kimro.toml flow --corner typ

# Project tests
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir klayout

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

# Shortest bench of each block, and the whole channel, at the crossings of
# passives against transistors
# These need corners that the lock does not hold, so their configuration
# stays outside signoff/. The supply crossings are rows of the sign-off.
# Logs go to build/crossings.
CROSSING_BENCHES := copy margins loop pulse reset channel
PASSIVE_CORNERS := ss_passives_fast,ff_passives_slow,tt_passives_slow,tt_passives_fast

crossings: counter layout
	mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/passives.toml $$bench --corner $(PASSIVE_CORNERS) \
	    > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	done; \
	grep -h "^[a-z]* [a-z_0-9]* .*=" $(BUILD)/crossings/*.log; \
	exit $$status

# Reset switch leakage into INT at ff, 70 C and 1.08 V
# The whole channel runs at 10 nA and at 0 nA, and benches/leak_post.py reads
# the VRST feed current while the switch is open and the current into INT of
# a held integrator. The corner is not in the lock, so its configuration
# stays outside signoff/.
leak: layout
	$(SIGNOFF) sim crossings/leak.toml leak --corner fast_hot_low_supply

# Channel at the two worst copy-ratio seeds, typ and slow_cold
# Runs on the schematic core, two simulations at a time. The seed runs go on
# after a failed nominal channel run, which the script reports, and the target
# fails after. Seed runs go to build/worst_seeds.
worst-seeds: counter
	@status=0; \
	$(SIGNOFF) sim signoff/kimro.toml copy --corner typ --schematic -j 2 || status=1; \
	$(SIGNOFF) sim signoff/kimro.toml channel --corner typ,slow_cold --schematic -j 2 || status=1; \
	$(PYTHON) benches/worst_seeds.py || status=1; \
	exit $$status

# Full linearity sweep on the model at every corner
# The model bench extracts each corner's parameters from its block runs, and
# the sweep reuses them. doc/linearity.md is written even when a corner misses
# the limit, and the target fails after.
linearity: counter layout
	$(SIGNOFF) sim signoff/kimro.toml model --corner typ,slow_cold,fast_hot -j 3
	$(PYTHON) benches/linearity.py --points 200 --output doc/linearity.md

# Supply rejection and noise of the copy at every corner
# Both benches run on the extracted core, and their tables in doc/datasheet.md
# are rewritten from the logs.
supply-noise: layout
	$(SIGNOFF) sim signoff/kimro.toml supply --corner typ,slow_cold,fast_hot -j 3
	$(SIGNOFF) sim signoff/kimro.toml noise --corner typ,slow_cold,fast_hot -j 3
	$(PYTHON) benches/supply_noise_tables.py --datasheet doc/datasheet.md

# Plots and the copy error split for the documents, from fresh runs
# The channel and copy benches run at the three corners, the model at the
# three corners through make linearity, and the pulse bench at typ.
# A sim that misses a row still goes on to its plot, because the rows are
# judged by make signoff; a run that left no data stops its plot script.
plots: linearity
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	-$(SIGNOFF) sim signoff/kimro.toml channel --corner typ,slow_cold,fast_hot -j 3
	$(PYTHON) doc/plots/plot_channel.py build/signoff/kimro.sim.channel/spec/channel/typ/chan.txt \
	  doc/plots/channel_typ.png \
	  --label "Channel bench, typ, extracted core (signoff sim channel): 100 nA, then 1 uA from 220 us"
	$(PYTHON) doc/plots/plot_datasheet.py frequency doc/plots/frequency.png \
	  --label "Model bench and make linearity (lines, model), channel and model benches (x, extracted core)"
	-$(SIGNOFF) sim signoff/kimro.toml pulse --corner typ
	$(PYTHON) doc/plots/plot_pulse.py build/signoff/kimro.sim.pulse/spec/pulse/typ/pulse_wide.txt \
	  doc/plots/pulse_typ.png \
	  --label "Pulse bench, typ, extracted core (signoff sim pulse): 60 us from 10 nA to 2 uA"
	-$(SIGNOFF) sim signoff/kimro.toml copy --corner typ,slow_cold,fast_hot -j 4
	$(PYTHON) doc/plots/plot_datasheet.py copy doc/plots/copy_error.png \
	  --label "Copy bench at three corners, no mismatch, extracted (signoff sim copy)"
	$(PYTHON) benches/copy_split.py

clean:
	rm -rf $(BUILD) spec
