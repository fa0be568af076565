export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
PRIMITIVES := mirror_npn_1to1 mirror_npn_1to4 mirror_nmos_1to1 mirror_nmos_1to4 mirror_pmos_1to1 mirror_pmos_1to4 \
	rppd_pair_load rppd_pair_bias cmim_array_filter cmim_array_coupling diff_route_straight diff_route_bent
BLOCKS := mixer_core lo_buffer
LAID_OUT := hbt_quad $(PRIMITIVES) $(BLOCKS)
CELLS := $(LAID_OUT) bias_dac micromixer

.PHONY: all build check balance pictures signoff test rtl-test sizing crossings clean

all: build check balance signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m placemix.build --out build $(CELLS)
	$(PYTHON) -m placemix.checks.centroid build/gds/hbt_quad.gds

check: $(VENV)/ready
	$(PYTHON) -m placemix.checks.layout --routes design/routes.toml $(LAID_OUT:%=build/gds/%.gds)

balance: $(VENV)/ready
	signoff extract signoff/micromixer.toml hbt_quad $(BLOCKS)
	$(PYTHON) -m placemix.checks.balance build/extracted/hbt_quad.spice --pair IFP IFN --pair RFP RFN --pair LOP LON
	$(PYTHON) -m placemix.checks.balance build/extracted/mixer_core.spice --pair IFP IFN --pair RFP RFN --pair LOP LON
	$(PYTHON) -m placemix.checks.balance build/extracted/lo_buffer.spice --pair BP BN --pair QBP QBN

# the block pictures in doc/pictures are committed, rendered by this target
pictures: $(VENV)/ready
	mkdir -p doc/pictures
	for cell in $(BLOCKS); do $(PYTHON) -m placemix.picture build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done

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
