export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := hbt_quad mixer_core

.PHONY: all build signoff test sizing clean

all: build signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m placemix.build --out build $(CELLS)
	$(PYTHON) -m placemix.checks.centroid build/gds/hbt_quad.gds

signoff: build
	signoff run signoff/micromixer.toml

sizing: $(VENV)/ready
	$(PYTHON) -m placemix.sizing.mixer
	$(PYTHON) -m placemix.build --out build mixer_core
	$(PYTHON) -m placemix.netlist.benches op

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
