SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: sim check test signoff layout ring-picture deps plot clean phase-noise jitter-check ring-drift

# TRANSISTOR LOOP AT TYPICAL
sim: deps layout
	$(PYTHON) tools/sim.py

# TESTS, THEN THE WHOLE SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

# The configurations run one after the other, each on every core, so that neither starves the other's
# time-outs. bash's time keyword prints each one's wall and CPU time.
signoff: layout
	@status=0; for name in ring strake; do \
	  TIMEFORMAT="signoff/$$name.toml: %0R s of wall time, %0U s user and %0S s system CPU time"; \
	  time signoff run signoff/$$name.toml || status=1; \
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

# FREE-RUNNING RING DRIFT, OUTSIDE CI
ring-drift: deps layout
	$(PYTHON) tools/ring_drift.py

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
