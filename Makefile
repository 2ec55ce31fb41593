# homtrap build and checks

SIGNOFF ?= signoff
CONFIG  := signoff/homtrap.toml

.PHONY: all typical test test-scripts layout layout-plot rules wire-load array-load signoff extremes datasheet-plots pending crossings stop-corners array-startup-flat wire-cap cmos-traps stage-spread plots lock clean

PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCKS   := ring_alln ring_allp ring_single ring_single_p selector slicer homtrap_core row_tree_8 row_tree_24 array_mux header tile_gate homtrap_array
GDS      := $(BLOCKS:%=build/gds/%.gds)

all: cosim layout

include rtl/logic.mk
include flow/flow.mk

# the whole circuit at typical, one window on each ring
typical: cosim
	$(SIGNOFF) sim $(CONFIG) counting --corner tt
	@grep -h -E '^(\* |count =|tap_mhz =|count_error =)' build/signoff/homtrap.sim.counting/spec/counting/tt/post.log

test: test-scripts test-logic rules signoff pending

test-scripts:
	python3 -m pytest -q tests

# the drawn core, every block from source
# The kit's PCell library writes preprocessed modules into the temp folder and deletes them after
# loading, so each build gets a folder of its own, or builds side by side (the faults) collide.
layout:
	rm -f $(GDS)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r layout/homtrap_layout.py; \
		status=$$?; rm -rf $$scratch; exit $$status
	for gds in $(GDS); do test -s $$gds || { echo "error: $$gds was not written"; exit 1; }; done

# own measurement of LU.b and the wide-metal spacing on every drawn block
rules: layout
	python3 scripts/metal_rules.py $(GDS)

# every configuration in signoff/, whole, side by side, each into its own log printed in turn,
# then each configuration's wall and CPU time, against CI's budget
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: cosim layout
	mkdir -p build/logs
	pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		/usr/bin/time -o build/logs/$$name.time -f "$$name: %e s wall, %U s user, %S s sys" \
			$(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "time of each configuration, side by side:"; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).time; done; \
	exit $$status

# the logic around the model, 10,000 windows of 50 us, built and run in EXTREMES_DIR
EXTREMES_DIR ?= build/extremes
EXTREMES_FLAGS ?=
EXTREMES_SOURCES := $(LOGIC_RTL) rtl/homtrap_model.sv benches/extremes_bench.sv
extremes:
	rm -rf $(EXTREMES_DIR)/obj_dir
	mkdir -p $(EXTREMES_DIR)
	verilator --binary --timing --sched-zero-delay -O3 -j 2 --top-module extremes_bench \
		-Mdir $(EXTREMES_DIR)/obj_dir -o extremes_bench $(abspath $(EXTREMES_SOURCES)) > $(EXTREMES_DIR)/verilator.log 2>&1 \
		|| { cat $(EXTREMES_DIR)/verilator.log; exit 1; }
	$(EXTREMES_DIR)/obj_dir/extremes_bench +verilator+quiet $(EXTREMES_FLAGS)

pending:
	@echo "signoff/pending, still open (empty when nothing is):"
	@cat signoff/pending

# wire loads between the blocks from the extracted core, written into benches/wire_load.inc
wire-load: layout
	$(SIGNOFF) extract signoff/homtrap_core.toml
	$(SIGNOFF) extract $(CONFIG)
	python3 scripts/wire_load.py build/extracted benches/wire_load.inc \
		--run "make wire-load on commit $$(git rev-parse --short HEAD)"

# capacitances that the extracted array puts on the benches that compose its leaves, written into
# benches/array_load.inc (the capacitance run takes a few CPU minutes on the flat extracted array)
ARRAY_LOAD := build/array_load
array-load: layout
	rm -rf $(ARRAY_LOAD)
	$(SIGNOFF) sim signoff/recorded/array_load.toml array_capacitance --corner tt -j 1 --out $(ARRAY_LOAD)/run
	$(SIGNOFF) extract signoff/recorded/array_load.toml --to $(ARRAY_LOAD)/extracted
	$(SIGNOFF) extract signoff/array.toml --to $(ARRAY_LOAD)/extracted
	python3 scripts/array_load.py $(ARRAY_LOAD)/extracted $(ARRAY_LOAD)/run/spec/array_capacitance/tt/run.log \
		benches/array_load.inc --run "make array-load on commit $$(git rev-parse --short HEAD)"

# the shortest bench of each block, the rings bench for the frequency ranges, the array leaves' benches
# and the array's running benches, at the crossings of the ranges, a recorded run outside CI
CROSSINGS := signoff/crossings/crossings.toml
ARRAY_LEAF_CROSSINGS := signoff/crossings/array_leaves.toml
ARRAY_LEAF_BENCHES := tile_gate row_tree array_mux header
ARRAY_CROSSINGS := signoff/crossings/array.toml
ARRAY_BENCHES := array_startup array_edges array_current
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_hot,slow_fast_passives,fast_slow_passives
crossings: layout
	for bench in startup trap trap_p enable_p edges leakage rings; do \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 || exit 1; \
	done
	for bench in $(ARRAY_LEAF_BENCHES); do \
		$(SIGNOFF) sim $(ARRAY_LEAF_CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 || exit 1; \
	done
	for bench in $(ARRAY_BENCHES); do \
		$(SIGNOFF) sim $(ARRAY_CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 || exit 1; \
	done

# the stop search on every ring at ss_cold, ff_hot and fast devices at 1.32 V and -40 C, a recorded
# run outside CI (some 25 runs for each ring and corner; 106 CPU minutes on commit 8ec97f0, before the search
# built one chain a run with a 50 ps step, which took it to about a third at tt)
STOP_CORNERS := signoff/recorded/stop.toml
STOP_DIR ?= build/stop_corners
stop-corners: layout
	$(SIGNOFF) sim $(STOP_CORNERS) stop --corner ss_cold,ff_hot,fast_cold --at ring=0,1,2,3 -j 4 --out $(STOP_DIR)

# start-up of the flat extracted array, its farthest ALLN and 1P4C tiles, a recorded run outside CI
# (about 12 CPU minutes a corner with the 50 ns wait, KLU, extracted)
ARRAY_FLAT := signoff/recorded/array_flat.toml
ARRAY_FLAT_DIR ?= build/array_startup_flat
array-startup-flat: layout
	$(SIGNOFF) sim $(ARRAY_FLAT) array_startup_flat --corner tt,ss_cold,ff_hot -j 1 --out $(ARRAY_FLAT_DIR)

# ring frequencies at tt with every extracted capacitor 10% down and up, a recorded run outside CI
wire-cap: layout
	$(SIGNOFF) sim $(CROSSINGS) wire_cap --corner tt -j 1

# each device's trap sensitivity at tt in the single-DUT rings, a recorded run outside CI
# (about 6 CPU minutes a ring)
CMOS_TRAPS := build/cmos_traps
CMOS_RINGS ?= ring_single ring_single_p
cmos-traps:
	for ring in $(CMOS_RINGS); do \
		python3 scripts/cmos_traps.py write $(CMOS_TRAPS)/$$ring --ring $$ring || exit 1; \
		$(SIGNOFF) sim $(CMOS_TRAPS)/$$ring/cmos_traps.toml cmos_traps --corner tt -j 1 --out $(CMOS_TRAPS)/$$ring/run || exit 1; \
		python3 scripts/cmos_traps.py table $(CMOS_TRAPS)/$$ring --ring $$ring --runs $(CMOS_TRAPS)/$$ring/run/spec/cmos_traps/tt || exit 1; \
	done

# each ALL-ring stage's trap weight over 10 mismatch samples at tt, extracted, a recorded run
# outside CI (about 12 CPU minutes)
STAGE_SPREAD := build/stage_spread
stage-spread: layout
	$(SIGNOFF) sim $(CONFIG) stage_traps --corner tt --samples 10 -j 2 --out $(STAGE_SPREAD)
	python3 scripts/stage_traps.py spread $(STAGE_SPREAD)/spec/stage_traps

# the committed plot of the rings at tt, made from the rings bench
plots:
	$(SIGNOFF) sim $(CONFIG) rings --corner tt -j 1
	python3 scripts/plot_rings.py build/signoff/homtrap.sim.rings/spec/rings/tt doc/rings_tt.png \
		--title "Rings at tt (extracted leaves), signoff sim rings --corner tt"

# datasheet plots, each from its own recorded run outside CI except the sensitivity plot,
# which reads the trap and model benches of a signoff run folder given as RUN
SWEEPS := build/signoff/sweep_vdd build/signoff/sweep_temp
RUN    ?= build/signoff/homtrap
datasheet-plots:
	$(SIGNOFF) sim $(CONFIG) rings --corner tt --at vdd=1.08,1.2,1.32 -j 3 --out build/signoff/sweep_vdd
	$(SIGNOFF) sim $(CONFIG) rings --corner tt --at temp=-40,27,105 -j 3 --out build/signoff/sweep_temp
	python3 scripts/plot_datasheet.py frequency $(SWEEPS:%=%/spec/rings) doc/ring_frequency.png \
		--title "Rings at tt (extracted leaves), signoff sim rings --at vdd, --at temp, commit $$(git rev-parse --short HEAD)"
	$(MAKE) extremes EXTREMES_DIR=build/extremes EXTREMES_FLAGS=+record=build/extremes/windows.csv
	python3 scripts/plot_datasheet.py extremes build/extremes/windows.csv doc/extremes_counts.png \
		--title "Extremes bench (model), ring_alln with two traps, 10,000 windows of 50 us, commit $$(git rev-parse --short HEAD)"
	python3 scripts/plot_datasheet.py sensitivity $(RUN)/spec/trap $(RUN)/spec/model doc/trap_sensitivity.png \
		--title "Trap sensitivity for 10 mV, extracted leaves, $(RUN)"

# the committed pictures of the drawn core and the drawn array
layout-plot: layout
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=build/gds/homtrap_core.gds -rd png=doc/layout_core.png
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=build/gds/homtrap_array.gds -rd png=doc/layout_array.png

# the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
