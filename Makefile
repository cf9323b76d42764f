SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: sim check test signoff layout ring-picture deps plot clean phase-noise jitter-check flicker-check jitter-corners ring-drift datasheet tuning flow loop-n16-ff-cold loop-crossings release-corners crossings crossings-doc \
  supply-tones

# TRANSISTOR LOOP AT TYPICAL
sim: deps layout
	$(PYTHON) tools/sim.py

# TESTS, THEN THE WHOLE SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

# The configurations run one after the other, so that none starves another's time-outs, each on at most
# four cores. Eight jobs on this kind of machine take about twice the CPU time a job that one alone takes, and
# four about 1.45 times (the same oscillator deck run side by side), so fewer jobs keep the CPU time near what
# a two-core machine spends. bash's time keyword prints each one's wall and CPU time.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

signoff: layout
	@status=0; for name in ring crossings strake; do \
	  TIMEFORMAT="signoff/$$name.toml: %0R s of wall time, %0U s user and %0S s system CPU time"; \
	  time signoff run -j $(JOBS) signoff/$$name.toml || status=1; \
	done; exit $$status

# DRAWN RING
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.py
	$(PYTHON) layout/ring.py build/layout

ring-picture: build/layout/ring.gds
	$(PYTHON) tools/plot_layout.py build/layout/ring.gds doc/ring_layout.png

# PHASE NOISE PLOT FROM BENCH MODEL AT TYPICAL
phase-noise: deps layout
	signoff sim signoff/strake.toml model --corner tt
	$(PYTHON) tools/plot_phase_noise.py build/signoff/strake.sim.model/spec/model/tt/phase_noise.json doc/phase_noise_tt.png

# SECOND-METHOD JITTER CHECK, OUTSIDE CI
jitter-check: deps layout
	$(PYTHON) tools/jitter_check.py

# FLICKER PATH CHECK AT TYPICAL, OUTSIDE CI
# The estimate's five largest flicker sources at the frequency sensor over FLICKER_RANK (Hz), each as a current
# across its channel in the running ring, from a copy of the configuration with a bench of its own. The table
# goes to the run folder's flicker_check.md.
FLICKER_RUNS ?= build/flicker_check
FLICKER_RANK ?= 1e4 1e5

flicker-check: deps layout
	$(PYTHON) tools/bench_config.py signoff/strake.toml $(FLICKER_RUNS)/strake.toml --name flicker_check --like model \
	  --command "PYTHONPATH=. python3 -u tools/flicker_check.py --rank-band $(FLICKER_RANK)" --minutes 60
	signoff sim $(FLICKER_RUNS)/strake.toml flicker_check --corner tt --out $(FLICKER_RUNS)/sim
	@cat $(FLICKER_RUNS)/sim/spec/flicker_check/tt/flicker_check.md

# RANDOM JITTER AT SS_HOT AND FF_COLD, OUTSIDE CI
# Bench model estimates the jitter at tt alone. A copy of the configuration holds bench jitter_corner, which fits
# the model and runs the same estimate at its corner. Both corners run side by side, each in its own folder, and
# their table goes to $(JITTER_RUNS)/jitter_corners.md.
JITTER_RUNS = build/jitter_corners
JITTER_CORNERS = ss_hot ff_cold

jitter-corners: deps layout
	$(PYTHON) tools/bench_config.py signoff/strake.toml $(JITTER_RUNS)/strake.toml --name jitter_corner --like model \
	  --command "PYTHONPATH=. python3 -u benches/loop.py jitter" --minutes 40
	@printf '%s\n' $(JITTER_CORNERS) | xargs -P 2 -I {} sh -c \
	  'signoff sim $(JITTER_RUNS)/strake.toml jitter_corner --corner {} --out $(JITTER_RUNS)/{} > $(JITTER_RUNS)/{}.log 2>&1; \
	   echo "jitter_corner {}: exit $$?, log $(JITTER_RUNS)/{}.log"'
	$(PYTHON) tools/jitter_corners.py --runs $(JITTER_RUNS) --corners "$(JITTER_CORNERS)"

# TRANSISTOR LOOP AT N = 16 AND FF_COLD, OUTSIDE CI
# A copy of the configuration under build/ holds a bench of its own, so CI's bench loop stays as it is.
LOOP_N16 = build/loop_n16

loop-n16-ff-cold: deps layout
	$(PYTHON) tools/bench_config.py signoff/strake.toml $(LOOP_N16)/strake.toml --name loop_n16 --like loop \
	  --command "PYTHONPATH=. python3 -u benches/loop.py loop --divide 16 --trim table --whole" --minutes 150
	signoff sim $(LOOP_N16)/strake.toml loop_n16 --corner ff_cold --out $(LOOP_N16)/sim

# BENCH LOOP AT TWO CROSSINGS, OUTSIDE CI
# Bench loop as CI runs it away from tt (the split) at sf_low_cold and fs_high_hot, and the whole transistor loop
# at sf_low_cold, on a copy of the crossing configuration with a bench loop_whole added. Each run has its own
# folder under build/loop_crossings, with its exit code and CPU time in a record beside it.
LOOP_CROSSINGS = build/loop_crossings

loop-crossings: deps layout
	$(PYTHON) tools/crossing_config.py signoff/strake.toml $(LOOP_CROSSINGS)/crossings.toml
	$(PYTHON) tools/bench_config.py $(LOOP_CROSSINGS)/crossings.toml $(LOOP_CROSSINGS)/strake.toml --name loop_whole \
	  --like loop --command "PYTHONPATH=. python3 -u benches/loop.py loop --whole" --minutes 150
	$(PYTHON) tools/crossings.py run --config $(LOOP_CROSSINGS)/strake.toml --out $(LOOP_CROSSINGS) --jobs 2 \
	  --benches "loop_whole loop" --corners sf_low_cold
	$(PYTHON) tools/crossings.py run --config $(LOOP_CROSSINGS)/strake.toml --out $(LOOP_CROSSINGS) --jobs 1 \
	  --benches loop --corners fs_high_hot

# RELEASE FROM HOLD AT THE OTHER CORNERS, OUTSIDE CI
# CI runs bench release at ss_hot alone. A copy of the configuration under build/ holds the same command as a
# bench of its own with a longer time-out, and each corner runs in its own folder, two at a time. Each log
# keeps the figures of its corner, misses included.
RELEASE_RUNS = build/release
RELEASE_CORNERS = tt ff_cold ss_cold ff_hot

release-corners: deps layout
	$(PYTHON) tools/bench_config.py signoff/strake.toml $(RELEASE_RUNS)/strake.toml --name release_corner --like release \
	  --command "PYTHONPATH=. python3 -u benches/release.py" --minutes 45
	@printf '%s\n' $(RELEASE_CORNERS) | xargs -P 2 -I {} sh -c \
	  'signoff sim $(RELEASE_RUNS)/strake.toml release_corner --corner {} --out $(RELEASE_RUNS)/{} > $(RELEASE_RUNS)/{}.log 2>&1; \
	   echo "release_corner {}: exit $$?, log $(RELEASE_RUNS)/{}.log"'

# SUPPLY RIPPLE AT THREE TONES, OUTSIDE CI
# The model's figure against the whole transistor loop with a sine on vdd, at tt and N = 16. The model's run
# writes the plan (band, trim, lock vctrl and the model at each tone), and each tone then runs as a bench of its
# own through signoff sim, two at a time, under build/supply_tones. TONES are in MHz, and worst stands for the
# model's worst from 0.5 MHz up. `tools/supply_tones.py collect` compares whatever runs the folder holds.
TONES ?= 0.7 worst 5

supply-tones: deps layout
	$(PYTHON) tools/supply_tones.py run --tones $(TONES)

# FREE-RUNNING RING DRIFT, OUTSIDE CI
ring-drift: deps layout
	$(PYTHON) tools/ring_drift.py

# DATASHEET AND README RESULTS FROM ONE SIGN-OFF RUN
# RUN is the folder that holds each configuration's run, with the run's layout in RUN/../layout. COMMIT must be
# the commit that the run signed off, and HOW says how the run was made.
RUN ?= build/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)
HOW ?= `make check`

datasheet: deps
	$(PYTHON) tools/plot_lock.py $(RUN)/strake/spec/loop/tt doc/lock_typical.png
	$(PYTHON) tools/plot_phase_noise.py $(RUN)/strake/spec/model/tt/phase_noise.json doc/phase_noise_tt.png
	$(PYTHON) tools/plot_layout.py $(RUN)/../layout/ring.gds doc/ring_layout.png --width 700
	$(PYTHON) tools/datasheet.py --run $(RUN) --commit $(COMMIT) --how '$(HOW)'

# TUNING CURVES OF EVERY BAND, OUTSIDE CI
# tt and the slowest and fastest ring of the sign-off run in RUN, on the extracted ring.
tuning: deps layout
	$(PYTHON) tools/plot_tuning.py --values $(RUN)/strake/spec/values.csv

# CONTROLLER THROUGH THE OPENROAD FLOW
flow:
	flow/run.sh

# SHORT BENCHES AT THE CROSSINGS, OUTSIDE CI
# A generated copy of signoff/strake.toml adds the crossing corners, and each bench runs once a corner in its
# own folder, two at a time. BENCHES=... and CORNERS=... narrow a rerun, which rewrites the table of doc/crossings.md
# from whatever runs build/crossings holds.
CROSSING_BENCHES := bias_start_dc bias_startup_fast bias_startup_slow bias_dc bias_filter pfd_transfer cpump_dc \
  cpump_hold cpump_pulse pump_amps counter_states divider_speed outbuf ring
CROSSING_CORNERS := $(shell $(PYTHON) tools/crossing_config.py --names)
BENCHES ?= $(CROSSING_BENCHES)
CORNERS ?= $(CROSSING_CORNERS)

crossings: deps layout
	$(PYTHON) tools/crossing_config.py signoff/strake.toml build/crossings/strake_crossings.toml
	$(PYTHON) tools/crossings.py run --config build/crossings/strake_crossings.toml --jobs 2 \
	  --benches "$(BENCHES)" --corners "$(CORNERS)"
	$(MAKE) crossings-doc

crossings-doc:
	$(PYTHON) tools/crossings.py collect --config build/crossings/strake_crossings.toml \
	  --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
