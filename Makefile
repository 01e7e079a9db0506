CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches run python3 from PATH, so the virtual environment goes first on it.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test unit signoff pilot corner design clean

# Python packages the benches and tests import
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest
	touch $@

# unit tests of the measurement code, then every sign-off configuration whole
test: setup unit layout signoff

unit: setup
	python3 -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# whole circuit at typical: pilot tone from power-up
pilot: setup
	signoff sim signoff/renpilotfilter.toml pilot --corner tt

# one bench at one corner while designing: make corner BENCH=thd CORNER=slow_cold
BENCH ?= tune
CORNER ?= tt
corner: setup
	signoff sim signoff/renpilotfilter.toml $(BENCH) --corner $(CORNER) --samples 0

# the same on the schematic core, for tune and psr before the core is extracted
design: setup
	RENPILOT_SCHEMATIC_CORE=1 signoff sim signoff/renpilotfilter.toml $(BENCH) --corner $(CORNER) --samples 0 --schematic

clean:
	rm -rf build

# LAYOUT
.PHONY: layout layout-drc layout-rules
include layout/layout.mk

# the drawn core, Magic's DRC of it and the two rules measured on its GDS
layout: build/layout/renpilot_core.gds layout-drc layout-rules
