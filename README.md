# placemix

placemix is a Python library of layout primitives for IHP SG13G2, built on klayout.db and the kit's SG13_dev PCells, and the blocks drawn from them. The first block is a double-balanced micromixer with its LO buffer and a three-mode bias DAC for a multimode receiver. Every layout and every schematic netlist is generated from source. The schematics come from jinja2 templates that are written apart from the layout generators, so LVS compares two independent descriptions.

## Set-up

On a fresh machine, from the project root:

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist into build/, runs the quad's common-centroid check, then runs `signoff run signoff/micromixer.toml` |
| `make test` | runs the tests |

Both create .venv from requirements.txt on their first run. PDK_ROOT must name the folder that holds ihp-sg13g2, and the Makefile sets PDK to ihp-sg13g2 itself. CI runs .ci/run, which calls `make test` and `make` and prints signoff/pending.

## Tools

| tool | use |
| --- | --- |
| Python 3.11 with venv | the library and its tests |
| numpy, scipy, jinja2, spicelib, pytest, klayout | from PyPI; every package that the statement of work names is served there, so none is substituted |
| IHP SG13G2 kit under $PDK_ROOT | SG13_dev PCells (through the kit's KLayout python folder), layer map, models |
| signoff | the sign-off: the kit's DRC deck, LVS, extraction, and the benches held against the specification |

`signoff` is installed on the machine and is the project's sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| placemix/pdk.py | kit paths, PCell access, layer table and the layout rules that the generators use |
| placemix/primitives/ | guard ring and HBT quad generators |
| placemix/netlist/ | jinja2 schematic templates |
| placemix/checks/ | net tracing on a GDS and the common-centroid check |
| placemix/build.py | writes build/gds/CELL.gds and build/netlist/CELL.spice |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | cell manuals and the design review table |
| tests/ | pytest files, tests/cases/ (inputs the project writes) |

The limits file is a copy of the locked specification, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` and committed. `signoff run` compares the copy with the lock itself.

## Cells

| cell | manual | state |
| --- | --- | --- |
| hbt_quad | doc/hbt_quad.rst | drc, lvs and pex pass in `signoff run` |

Every other cell, bench, fault and view of the plan is listed in signoff/pending as unbuilt.
