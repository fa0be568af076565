export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
PRIMITIVES := mirror_npn_1to1 mirror_npn_1to4 mirror_nmos_1to1 mirror_nmos_1to4 mirror_pmos_1to1 mirror_pmos_1to4 \
	rppd_pair_load rppd_pair_bias cmim_array_filter cmim_array_coupling diff_route_straight diff_route_bent
LAID_OUT := hbt_quad $(PRIMITIVES)
CELLS := $(LAID_OUT) mixer_core lo_buffer bias_dac micromixer

.PHONY: all build check signoff test rtl-test sizing crossings clean

all: build check signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m placemix.build --out build $(CELLS)
	$(PYTHON) -m placemix.checks.centroid build/gds/hbt_quad.gds

check: $(VENV)/ready
	$(PYTHON) -m placemix.checks.layout --routes design/routes.toml $(LAID_OUT:%=build/gds/%.gds)

signoff: build
	signoff run signoff/micromixer.toml

sizing: $(VENV)/ready
	$(PYTHON) -m placemix.sizing.mixer
	$(PYTHON) -m placemix.build --out build micromixer
	$(PYTHON) -m placemix.netlist.benches op

crossings: build
	$(PYTHON) -m placemix.measure.crossings --jobs 2

test: $(VENV)/ready rtl-test
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/mode_register_tb.vvp tb/mode_register_tb.v rtl/mode_register.v
	vvp build/rtl/mode_register_tb.vvp

clean:
	rm -rf build
