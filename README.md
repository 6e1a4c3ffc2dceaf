# numberbank

numberbank is a standard-cell library for IHP SG13G2 (sg13_lv devices, 1.2 V) and a latch-array register file of 16 words by 8 bits built from it. Storage is a static C²MOS latch per bit, written by a shared pulse generator through word clock gates and read by C²MOS tristate drivers onto shared bitlines.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, builds every view (GDS, LEF, extracted netlists, the register file's netlists and routed layout, Liberty at tt, ss and ff, Verilog) and runs `signoff run` on each configuration |
| `make test` | builds the views, runs the tests (`pytest`) and then the same sign-off runs |

`make block` builds only the cells' GDS, the register file's netlists and its routed layout, and `make cost` runs writes and reads on the extracted block at tt and ss and reports each read's delay and stage split and each window's energy (doc/rf16x8.rst, Reads and energy on the extracted block). The `array` bench runs under `signoff run signoff/rf16x8.toml`; `.venv/bin/python -m numberbank.rf.array --corner tt --seed N` runs it outside CI with another seed and a random order of addresses and data (doc/benches.rst, Array). The clock edge benches `clkedge` and `clkramp` run under the same signoff run, and `.venv/bin/python -m numberbank.rf.clkedge --clock ramp --process ss --vdd 1.08 --temp -40` runs their write outside CI at any crossing of process, supply and temperature (doc/benches.rst, Clock edge). Both work on a fresh machine of the project's kind. `.ci/run` calls `make test`, prints the wall and CPU time of every stage and then prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only its last line `SIGNOFF PASS` is signed off |
| ngspice, KLayout, Magic, Netgen | simulation, DRC, extraction and LVS, run by the characteriser and by `signoff` |
| OpenROAD | placement and routing of the register file (`flow/`); KLayout merges its GDS |
| Icarus Verilog | the tests of the cells' Verilog models and of the register file's netlist over them; `.ci/run` installs it from Debian's packages when it is absent |
| Python 3.12 with uv | the layout generator (gdsfactory on the layer map of ihp-gdsfactory), the LEF writer, the characteriser |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, DRC and LVS decks, the comparison cells |

The Python environment is `.venv`, installed by uv into the Python 3.12 that `tools/python312` finds (`python3.12` on PATH, else the newest 3.12 that pyenv holds; `make PYTHON312=...` chooses another) from `requirements.lock` (gdsfactory 9.51, gplugins 2.1 with sax, pdk-schema, scikit-rf), with ihp-gdsfactory 2.0.1 added without its dependencies. Only the layer map of ihp-gdsfactory is used; none of the kit's cells is read into the library. Without a Python 3.12, `make` and `.ci/run` stop with a message that names what is missing.

A test that needs a tool which is not on PATH fails and names the tool; no test is skipped for a missing tool.

## Sign-off

| configuration | kind | contents |
|---|---|---|
| `signoff/nb_cells.toml` | cells | the twelve row cells and the routed register file |
| `signoff/rf16x8_kit.toml` | analog | the register file built from kit cells, for comparison |
| `signoff/rf16x8.toml` | analog | the register file as a memory block |

The `*.limits.toml` files are locked copies of the specification and are never edited here. Every item that is not met yet is a row of `signoff/pending`, with its reason. A run that ends in `SIGNOFF OPEN` has failed only on such rows; nothing is signed off until the last line reads `SIGNOFF PASS`.

## Layout

| path | contents |
|---|---|
| `numberbank/tech.py` | the row template in numbers |
| `numberbank/layout/` | the cell layouts, drawn as gdsfactory components |
| `numberbank/lef.py` | LEF abstracts written from the layouts |
| `numberbank/characterise/` | Liberty from ngspice on the netlists that `signoff extract` writes |
| `numberbank/estimates/` | schematic testbenches that sized the word gate, the pulse generator's chain and the read path |
| `numberbank/verilog.py` | Verilog cell models with delays from the tt Liberty |
| `numberbank/rf/` | the register file's netlist generator, the `array` bench, the clock edge benches, its simulation budget, the energy hand calculation and the simulation cost run |
| `rf/` | the register file's generated Verilog, SPICE and array placement, and its LEF abstract from the flow |
| `flow/` | OpenROAD script, detailed-route report check, GDS merge and picture for the register file |
| `cells/` | hand-written schematics |
| `lef/`, `lib/`, `verilog/` | committed views, equal to the built ones |
| `doc/` | row template, cells, register file, schematic estimates and their decks, bench definitions, energy per access, design review |
| `tests/` | tests; `tests/cases/` holds inputs written here |
