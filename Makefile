PYTHON ?= python3
CONFIG := signoff/strake.toml
export PYTHONPATH := $(CURDIR)

.PHONY: sim check test signoff deps plot clean phase-noise jitter-check ring-drift

# TRANSISTOR LOOP AT TYPICAL
sim: deps
	$(PYTHON) tools/sim.py

# TESTS, THEN THE WHOLE SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# PHASE NOISE PLOT FROM BENCH MODEL AT TYPICAL
phase-noise: deps
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) tools/plot_phase_noise.py build/signoff/strake.sim.model/spec/model/tt/phase_noise.json doc/phase_noise_tt.png

# SECOND-METHOD JITTER CHECK, OUTSIDE CI
jitter-check: deps
	$(PYTHON) tools/jitter_check.py

# FREE-RUNNING RING DRIFT, OUTSIDE CI
ring-drift: deps
	$(PYTHON) tools/ring_drift.py

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
