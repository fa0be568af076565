# placemix

placemix is a Python library of layout primitives for IHP SG13G2, built on klayout.db and the kit's SG13_dev PCells, and the blocks drawn from them. The first block is a double-balanced micromixer with its LO buffer and a three-mode bias DAC for a multimode receiver. Every layout and every schematic netlist is generated from source. The schematics come from jinja2 templates that are written apart from the layout generators, so LVS compares two independent descriptions.

## Set-up

On a fresh machine, from the project root:

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist into build/, runs the common-centroid checks of the quad and the unit arrays, the layout check and the balance check, then runs `signoff run signoff/micromixer.toml` |
| `make check` | runs the guard-ring and shield check on the layouts in build/gds |
| `make balance` | extracts the quad, the blocks and the top cell with `signoff extract` and compares the members of each differential pair of the quad, the mixer core, the LO buffer and the top cell (doc/balance.rst, doc/micromixer.rst) |
| `make pictures` | renders the block layouts to doc/pictures with the kit's layer properties |
| `make test` | runs the mode register's Icarus testbench (`make rtl-test`) and the pytest files |
| `python -m placemix.sizing.primitives` | prints the schematic values of the primitive cells (mirror ratios, pair resistances, array capacitances) at tt |
| `make sizing` | reruns the sizing study into design/micromixer.toml and regenerates benches/op.sp |
| `make crossings` | runs the op bench on the whole block at the six crossings, outside CI (doc/crossings.rst) |
| `python -m placemix.measure.crossings --bench benches/startup.sp --post placemix.measure.startup` | the start-up bench at the six crossings, outside CI (doc/crossings.rst) |
| `python -m placemix.measure.floors --corner CORNER --mode MODE --vbq-range ...` | two-tone figures against a forced VBQ and the VCE floors of Q1, Q4 and the quad; `--lift` for the LO lift of the block as it is, outside CI (doc/floors.rst) |
| `python -m placemix.sizing.spread build/mismatch/values_tt.csv` | the hand sigma of Q1's and Q4's VCE against the samples of `make mismatch` (doc/bias_dac.rst) |
| `signoff sim signoff/micromixer.toml BENCH --schematic` | runs one bench (op, startup, lo_drive, twotone, ripple) on the block schematic at the three corners |
| `python -m placemix.measure.linear_ac --mode 3` | the block's gain at tt with the quad replaced by its linearised switching gain (doc/benches.rst) |
| `python -m placemix.measure.windows BENCH ...` | a bench's figures against its time step and window start, outside CI (doc/benches.rst) |
| `python -m placemix.measure.sensitivity STUDY ...` | a row's figure against the quad's Nx or a mis-sized load resistor, outside CI (doc/benches.rst) |
| `python -m placemix.measure.extracted --cells mixer_core lo_buffer --schematic` | the block's twotone, ripple and lo_drive runs with extracted cells in place of their schematics, outside CI (doc/mixer_core.rst); `--cells bias_dac --runs ...` for the DAC's table in doc/bias_dac.rst |
| `make mismatch` | the bias DAC's 30-sample mismatch study on the block schematic at three corners, outside CI (doc/bias_dac.rst) |

Both create .venv from requirements.txt on their first run. PDK_ROOT must name the folder that holds ihp-sg13g2, and the Makefile sets PDK to ihp-sg13g2 itself. CI runs .ci/run, which installs Icarus Verilog and the Python venv module with apt-get when they are absent, calls `make test` and `make` and prints signoff/pending.

## Tools

| tool | use |
| --- | --- |
| Python 3.11 with venv | the library and its tests |
| numpy, scipy, jinja2, spicelib, pytest, klayout | from PyPI; every package that the statement of work names is served there, so none is substituted |
| ngspice 45 | the sizing sweeps, the bias trim and the bench tests, with the kit's models and .spiceinit, and KLU as the solver |
| Icarus Verilog (iverilog, vvp) | the mode register's testbench |
| IHP SG13G2 kit under $PDK_ROOT | SG13_dev PCells (through the kit's KLayout python folder), layer map, models |
| signoff | the sign-off: the kit's DRC deck, LVS, extraction, and the benches held against the specification |

`signoff` is installed on the machine and is the project's sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| placemix/pdk.py | kit paths, PCell access, layer table and the layout rules that the generators use |
| placemix/primitives/ | generators of the guard ring, HBT quad, mirror, npn pair, npn array, MOS unit array, MOS row, rppd pair, single rppd, cmim array and shielded route, and draw.py, the drawing helpers that they share (doc/composition.rst) |
| placemix/blocks/ | generators of the mixer core, the LO buffer, the bias DAC and the micromixer top cell, which place primitives or blocks and join them by pin name, and the bias DAC's channel router |
| placemix/cells.py | the sizes of every cell of fixed size, read from the sizing record |
| placemix/sizing/ | receiver cascade, npn13G2 and rppd sweeps in ngspice, hand equations of the mixer core and of the VCE spread of Q1 and Q4 |
| placemix/templates.py | the jinja2 renderer that the primitives and the block netlists share |
| placemix/netlist/ | jinja2 templates of the schematics and of generated bench decks, and the block netlists, which sit above the cell table |
| design/micromixer.toml | the sizing record, generated by `python -m placemix.sizing.mixer` |
| design/routes.toml | the routes that the layout check holds to their shields |
| benches/ | ngspice decks (op.sp is generated by `python -m placemix.netlist.benches op`) and the crossing list; doc/benches.rst describes twotone, ripple and linear_ac |
| placemix/checks/ | net tracing on a GDS, the common-centroid check of the quad and of unit arrays, the guard-ring and shield check and the balance check on extracted netlists |
| placemix/picture.py | renders a GDS to a PNG with the kit's layer properties |
| placemix/measure/ | post-processing of bench output (coherent FFT, two-tone figures, ripple rejection, start-up settling), the linear_ac runner, and the crossing, window, sensitivity and extracted-cell runs |
| rtl/, tb/ | the mode register in Verilog and its Icarus testbench |
| placemix/build.py | writes build/gds/CELL.gds and build/netlist/CELL.spice from the sizing record |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | cell manuals, the cascade study and the design review table |
| tests/ | pytest files, tests/cases/ (inputs the project writes), tests/faults/ (deliberate test bugs as patches for the faults of signoff/micromixer.toml) |

The limits file is a copy of the locked specification, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and committed. `signoff run` compares the copy with the lock itself.

## Cells

| cell | manual | state |
| --- | --- | --- |
| hbt_quad | doc/hbt_quad.rst | drc, lvs and pex pass in `signoff run` |
| mirror_npn_1to1, mirror_npn_1to4, mirror_nmos_1to1, mirror_nmos_1to4, mirror_pmos_1to1, mirror_pmos_1to4 | doc/mirror.rst | drc, lvs and pex pass in `signoff run` |
| rppd_pair_load, rppd_pair_bias | doc/rppd_pair.rst | drc, lvs and pex pass in `signoff run` |
| cmim_array_filter, cmim_array_coupling | doc/cmim_array.rst | drc, lvs and pex pass in `signoff run` |
| diff_route_straight, diff_route_bent | doc/diff_route.rst | drc and pex pass; lvs is pending, because `signoff` refuses a schematic without devices |
| mixer_core | doc/mixer_core.rst | drc, lvs and pex (rc) pass in `signoff run`; balance check passes |
| lo_buffer | doc/lo_buffer.rst | drc, lvs and pex (rc) pass in `signoff run`; balance check and shielded route pass |
| unit_array_pmos_3x4, unit_array_nmos_odd | doc/unit_array.rst | drc, lvs and pex (rc) pass in `signoff run`; common-centroid check passes |
| bias_dac | doc/bias_dac.rst | drc, lvs and pex (rc) pass in `signoff run`; common-centroid check of both unit arrays and the npn array passes; the startup_disconnected fault runs in `signoff run` |
| micromixer | doc/micromixer.rst, doc/benches.rst, doc/bias_dac.rst, doc/crossings.rst, doc/floors.rst | top cell of the three blocks; drc, lvs and pex (rc) pass in `signoff run`, and every row runs on its extracted netlist, the guard rows over 30 samples at slow_cold and fast_hot; balance check passes but for LOP and LON (a listed miss); the if_short fault runs in `signoff run` |
| mode_register | doc/mode_register.rst | Verilog, tested in Icarus by `make rtl-test`; the mode_bit_inverted fault runs in `signoff run` |

Every laid-out cell passes the layout check of doc/layout_check.rst. Every other cell, bench, fault and view of the plan is listed in signoff/pending as unbuilt.
