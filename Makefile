CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: setup test unit signoff pilot corner clean

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# unit tests of the measurement code, then every sign-off configuration whole
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# whole circuit at typical: pilot tone from power-up
pilot: setup
	signoff sim signoff/renpilotfilter.toml pilot --corner tt

# one bench at one corner while designing: make corner BENCH=thd CORNER=slow_cold
BENCH ?= tune
CORNER ?= tt
corner:
	signoff sim signoff/renpilotfilter.toml $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
