export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := hbt_quad

.PHONY: all build signoff test clean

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

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
