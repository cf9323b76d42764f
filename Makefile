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

# Both configurations run whole and at once. The ring's runs at low priority on the cores that the other's
# last checks leave idle, and its report follows, so that a failed one hides neither verdict.
signoff: layout
	@nice -n 19 signoff run signoff/ring.toml > build/signoff-ring.log 2>&1 & ring=$$!; \
	status=0; signoff run signoff/strake.toml || status=1; \
	wait $$ring || status=1; cat build/signoff-ring.log; exit $$status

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
