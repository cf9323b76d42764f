PYTHON ?= python3
CONFIG := signoff/strake.toml
export PYTHONPATH := $(CURDIR)

.PHONY: sim check test signoff deps plot clean

# TRANSISTOR LOOP AT TYPICAL
sim: deps
	$(PYTHON) tools/sim.py

# TESTS, THEN THE WHOLE SIGN-OFF
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

clean:
	rm -rf build
