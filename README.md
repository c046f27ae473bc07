# Cartis

Cartis sizes tapered matrix distributed amplifiers on the IHP SG13G2 kit. It is proved on one block, the 3x2 broadband front end (1 to 8 GHz, 50 ohm) that a wake-up or RFID receiver places ahead of its detector, built from sg13_lv_nmos and sg13_lv_pmos at 1.2 V. The tool reads a YAML specification, ngspice gm/ID sweeps at each corner of cornerMOSlv and a matrix shape, and writes the sized schematic, benches, layout scripts and the other views of the block.

The first release is being built. Today the two gain cells, the six sized columns and the constant-gm bias cell are drawn from the design file, netlisted by xschem, laid out by KLayout scripts and pass drc, lvs and pex in the sign-off (`doc/block.rst`, `doc/bias.rst`). The three lines, with every spiral, pad, termination and block, are drawn as cells of their own and pass drc, lvs and pex on the project's own extraction (`doc/lines.rst`). The gm/ID tables of the kit's lv devices, a model of the whole matrix over frequency and an ngspice bench of the whole DA written from the same design file are built, and the model is held to the bench (`doc/matrix_model.rst`). The sizing step writes the design file of the whole DA, bias cell included, from the specification (`specs/matrix_da.yaml`), judging with the capacitance that the extraction adds to the drawn columns (`design/parasitics.json`) and with the wiring and leads of the drawn lines (`design/line_parasitics.json`), and `design/predicted.csv` holds its figures at every corner (`doc/sizing.rst`). The bias cell is sized for mismatch, with a hand budget of every output current held to mismatch samples of its extraction (`doc/bias.rst`). The whole DA exists as an xschem schematic with its symbol, and the sign-off runs its rf bench (`benches/rf.sp`) at every corner of the specification and its two-tone bench (`benches/twotone.sp`) at tt, on the schematic until the layout exists. Everything still missing is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | creates `.venv`, installs the package, sweeps the gm/ID tables into `build/gmid`, sizes the DA into `build/size/matrix_da.json` and predicts the committed design at every corner into `build/predict/predicted.csv`, both with the extracted columns' capacitance of `design/parasitics.json` and the drawn lines' wiring capacitance and lead inductance of `design/line_parasitics.json`, writes the schematics from `design/matrix_da.json` into `build/xschem`, netlists `xschem/*.sch` into `build/netlist`, draws `build/gds/*.gds` and extracts the cells with `signoff extract` |
| `make test` | runs pytest and, beside it, `signoff run signoff/matrix_da.toml`, prints both, the verdict last, and then `signoff/pending` |

CI runs both with an empty HOME (`.ci/run`).

The package's own commands, run from the repository's root with `.venv/bin/python -m cartis.cli` (or `cartis` in the venv):

| Command | What it does |
|---|---|
| `cartis sweep [--folder build/gmid]` | ngspice DC sweeps of sg13_lv_nmos and sg13_lv_pmos at 5 corners and -40, 27, 85 and 125 C, one table each |
| `cartis size [specs/matrix_da.yaml] [--attempt NAME] [--parasitics TABLE [--line-parasitics TABLE]]` | sizes every part of the DA against the specification's budget with the matrix model as judge, with the extracted cells' table where one is given (`doc/sizing.rst`) |
| `cartis predict [--parasitics TABLE [--line-parasitics TABLE]]` | the matrix model of `design/matrix_da.json` at the 45 corners of the specification and at 125 C, with the worst corner of every row |
| `make adopt` | copies a new sizing and its predictions into `design/`, where the tests hold them equal to the build |
| `make mixed` | writes `build/mixed/matrix_da.spice`, the DA's netlist with the extracted columns and bias_cell in place of their schematics (the lines stay schematic) |
| `make corners-extracted` | runs the rf bench with `signoff sim` at every corner of the specification on `build/mixed/matrix_da.spice` and prints the worst of each row (outside CI) |
| `make parasitics` | writes `design/parasitics.json`, the capacitance that the extraction adds at each column cell's nodes per um of device width, from .ac runs of the extracted and schematic cells; a test refits it in CI |
| `make latchup` | measures the kit's latch-up rule LU.b on every drawn cell: the farthest point of each N+ Activ shape outside NWell from the nearest substrate tie, against the kit's 20 um (`python -m cartis.latchup GDS ...`); pytest runs it on every cell |
| `make line-parasitics` | writes `design/line_parasitics.json`, each drawn line's extraction with its leads reduced to the schematic's nodes (wiring capacitance, capacitance between nodes, lead inductance in series with each part); a test refits it in CI |
| `make crossings-lines` | runs the rf bench at the seven crossings of the specification on `build/lines/matrix_da.spice` and prints each crossing's figures against the crossing targets and the specification's S11 and S22 limits (outside CI; `tests/test_crossings_drawn.py` holds S22 at three of them) |
| `make lines-extracted` | runs the rf bench at every corner of the specification on `build/lines/matrix_da.spice`, the DA's netlist with every column, the bias cell and the three lines extracted, the lines with the inductance of their leads (outside CI) |
| `python -m cartis.extract CELL --gds GDS --ports "..." --output NETLIST [--leads CSV --with-leads NETLIST]` | the project's extraction of a cell that holds inductor2: Magic's wiring, each spiral put back with its shunt capacitance as capacitors, and each lead's series inductance in the second netlist |
| `python -m cartis.coupling pairs` / `study` / `bounds` / `check` | k of every pair of drawn spirals of a line, the study of their effect on S21, and the bound of each pair (`doc/review/coupling_study`) |
| `python -m cartis.lines NETLIST` | the line bench: delay and impedance at every tap of one line with its columns in place, against the matrix model (`doc/matrix_model.rst`, Line figures) |
| `make mismatch` | runs the rf bench on that netlist in 30 mismatch samples with `signoff sim`, at tt and at ss, 85 C, 1.08 V, and summarises them in `build/mismatch/summary.txt` (outside CI) |
| `cartis model run DESIGN [--corner C --temperature T --vdd V]` | the matrix model of a design file: S-parameters, NF, stability, column transconductances, node delays, line levels |
| `cartis model compare DESIGN ...` | the model against the ngspice bench at tt 27 C 1.2 V, ss 85 C 1.08 V and ff -40 C 1.32 V; every comparison that ran is printed, each refused design is named, and the exit is non-zero when any design was refused or missed |
| `cartis model run/compare ... --parasitics design/parasitics.json [--netlist build/mixed/matrix_da.spice]` | the model with the extracted cells' capacitance scaled to the design's widths, compared with the rf bench on the netlist with the extracted columns and bias_cell |
| `cartis model benchmark DESIGN` | the model's run time over ngspice's .sp time on the same DA |
| `python -m cartis.rf DESIGN [--corner C --temperature T --vdd V]` | the ngspice bench of the whole DA written from a design file |
| `cartis views [DESIGN] [--folder xschem]` | xschem schematics of every cell, the three lines and matrix_da, with their symbols |
| `python -m cartis.views.deck rf` | writes `benches/rf.sp`, the sign-off bench of the whole DA |
| `python -m cartis.bias bench` / `solve` / `sweep` | the bias cell's bench, its loop solved on the gm/ID tables at one corner, and the bench over 5 corners, 4 temperatures and 3 supplies on the extracted cell |
| `python -m cartis.mismatch [DESIGN]` | the hand budget of the bias cell's output currents under mismatch, device by device, from the kit's mismatch card (`doc/bias.rst`) |

## Sign-off

The project is signed off by the machine's `signoff` command, which the project needs but does not contain. A block is signed off only when the last line of `signoff run signoff/matrix_da.toml` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list, and nothing is signed off then. `signoff/matrix_da.limits.toml` is an exact copy of the locked specification, which `signoff` compares.

## Tools needed on the machine

| Tool | Use |
|---|---|
| ngspice (45) | every simulation, with the kit's OSDI models |
| xschem | schematics and their netlists |
| KLayout, with the kit's PCells | layout scripts (`klayout -zz -r`) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| OpenVAF | the Verilog-A model (not built yet) |
| IHP SG13G2 kit under `PDK_ROOT` | models, PCells, DRC deck |
| `signoff` | the sign-off |
| Python 3.11 or later | the package; its PyPI dependencies are listed in `pyproject.toml` |

Every ngspice run gets a folder of its own with a `.spiceinit` copied at run time from the kit, because the kit's models are loaded from there and CI runs with an empty HOME. xschem needs `~/.xschem` to exist.

## Layout of the repository

| Folder | Content |
|---|---|
| `cartis/` | the package |
| `design/` | the design file with every device size and current of the whole DA, written by `cartis size`, and its predicted figures |
| `specs/` | the specification that the sizing reads |
| `xschem/` | schematics and symbols of the cells, the lines and the whole DA, written by `cartis views` from the design file |
| `layout/` | KLayout scripts of the cells and the three lines, with the floorplan of their pitch |
| `benches/` | ngspice benches run by `signoff` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite; decks and planted faults in `tests/cases/` |
| `doc/` | the design review with the decks of its runs (`doc/review/`), the block description and the inductor model |
