export PDK := ihp-sg13g2

VENV := .venv
PYTHON := $(VENV)/bin/python
PRIMITIVES := mirror_npn_1to1 mirror_npn_1to4 mirror_nmos_1to1 mirror_nmos_1to4 mirror_pmos_1to1 mirror_pmos_1to4 \
	rppd_pair_load rppd_pair_bias cmim_array_filter cmim_array_coupling diff_route_straight diff_route_bent \
	unit_array_pmos_3x4 unit_array_nmos_odd
BLOCKS := mixer_core lo_buffer bias_dac
LAID_OUT := hbt_quad $(PRIMITIVES) $(BLOCKS) micromixer
CELLS := $(LAID_OUT)

.PHONY: all build check balance pictures signoff test rtl-test sizing crossings mismatch clean

all: build check balance signoff

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m placemix.build --out build $(CELLS)
	$(PYTHON) -m placemix.checks.centroid build/gds/hbt_quad.gds
	$(PYTHON) -m placemix.checks.centroid build/gds/unit_array_pmos_3x4.gds
	$(PYTHON) -m placemix.checks.centroid build/gds/unit_array_nmos_odd.gds
	$(PYTHON) -m placemix.checks.centroid --cell unit_array_dac_pmos build/gds/bias_dac.gds
	# the second single unit (VLB) sits one column off the centre, as unit_array.offsets reports
	$(PYTHON) -m placemix.checks.centroid --cell unit_array_dac_nmos --allow VLB=2.98,0 build/gds/bias_dac.gds
	$(PYTHON) -m placemix.checks.centroid --cell npn_array_dac build/gds/bias_dac.gds

check: $(VENV)/ready
	$(PYTHON) -m placemix.checks.layout --routes design/routes.toml $(LAID_OUT:%=build/gds/%.gds)

balance: $(VENV)/ready
	signoff extract signoff/micromixer.toml hbt_quad $(BLOCKS) micromixer
	$(PYTHON) -m placemix.checks.balance build/extracted/hbt_quad.spice --pair IFP IFN --pair RFP RFN --pair LOP LON
	$(PYTHON) -m placemix.checks.balance build/extracted/mixer_core.spice --pair IFP IFN --pair RFP RFN --pair LOP LON
	$(PYTHON) -m placemix.checks.balance build/extracted/lo_buffer.spice --pair BP BN --pair QBP QBN
	$(PYTHON) -m placemix.checks.balance build/extracted/micromixer.spice --pair IFP IFN --pair QBP QBN --pair XCORE_RFP XCORE_RFN
	# a listed miss (signoff/pending, unbuilt:check:balance_lo): the buffer's TAIL line loads LOP more than LON
	-$(PYTHON) -m placemix.checks.balance build/extracted/micromixer.spice --pair LOP LON

# the block pictures in doc/pictures are committed, rendered by this target
pictures: $(VENV)/ready
	mkdir -p doc/pictures
	for cell in $(BLOCKS) micromixer; do $(PYTHON) -m placemix.picture build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done

signoff: build
	signoff run signoff/micromixer.toml

sizing: $(VENV)/ready
	$(PYTHON) -m placemix.sizing.mixer
	$(PYTHON) -m placemix.build --out build micromixer
	$(PYTHON) -m placemix.netlist.benches op

crossings: build
	$(PYTHON) -m placemix.measure.crossings --jobs 2

# the bias dac's mismatch study on the block schematic, outside CI (doc/bias_dac.rst)
MISMATCH_CORNERS := tt slow_cold fast_hot
MISMATCH_RUNS := build/signoff/dac_mismatch.sim.dac_op

mismatch: $(VENV)/ready
	$(PYTHON) -m placemix.build --out build bias_dac micromixer
	mkdir -p build/mismatch
	git rev-parse --short HEAD > build/mismatch/commit
	sha1sum build/netlist/bias_dac.spice >> build/mismatch/commit
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/dac_mismatch.toml dac_op --schematic --samples 30 --corner $$corner --at mode=1,2,3 \
			> build/mismatch/$$corner.log || exit 1; \
		cp $(MISMATCH_RUNS)/spec/values.csv build/mismatch/values_$$corner.csv; \
		sed -n '/^\.subckt bias_dac /,/^\.ends bias_dac/p' $(MISMATCH_RUNS)/spec/dac_op/$${corner}_mode_1.0_sample_1/cells.spice \
			| sha1sum | sed "s/-$$/bias_dac as simulated at $$corner/" >> build/mismatch/commit; \
	done
	cat build/mismatch/commit
	$(PYTHON) -m placemix.measure.mismatch $(MISMATCH_CORNERS:%=build/mismatch/values_%.csv)

test: $(VENV)/ready rtl-test
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/mode_register_tb.vvp tb/mode_register_tb.v rtl/mode_register.v
	vvp build/rtl/mode_register_tb.vvp

clean:
	rm -rf build
