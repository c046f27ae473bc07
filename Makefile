PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/matrix_da.toml
# model runs of the sizing and the prediction, one process each; the result does not depend on the count
JOBS ?= $(shell nproc)
# the column cells of the matrix, drawn by their base cell's script
COLUMN_CELLS := cascaded_cell_0 cascaded_cell_1 cascaded_cell_2 cs_cell_0 cs_cell_1 cs_cell_2
CELLS := cascaded_cell cs_cell spiral_test $(COLUMN_CELLS) bias_cell
# the three lines, drawn from the design by their own scripts; their schematics are views of the top
LINE_CELLS := gate_line central_line output_line
# cells that signoff extracts; the others hold an inductor2 and get the project's own extraction
MAGIC_CELLS := cascaded_cell cs_cell $(COLUMN_CELLS) bias_cell
OWN_CELLS := spiral_test $(LINE_CELLS)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export KLAYOUT_PATH

GDS := $(CELLS:%=build/gds/%.gds) $(LINE_CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(LINE_CELLS:%=build/netlist/%.spice)
VIEWS := $(CELLS:%=build/xschem/%.sch)
EXTRACTED := $(MAGIC_CELLS:%=build/extracted/%.spice)
OWN_EXTRACTED := $(OWN_CELLS:%=build/pex/%.spice)
# the whole DA; xschem finds the project's own symbols through the kit's XSCHEM_USER_LIBRARY_PATH
TOP_VIEWS := matrix_da gate_line central_line output_line
TOP_SYMBOLS := $(TOP_VIEWS) $(COLUMN_CELLS) bias_cell
VIEWS += $(TOP_VIEWS:%=build/xschem/%.sch) $(TOP_SYMBOLS:%=build/xschem/%.sym)
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

.PHONY: all venv sweep size starts predict adopt views netlists layout extract mixed mismatch corners-extracted lines-extracted \
	crossings crossings-lines parasitics line-parasitics latchup test \
	clean

all: venv sweep size predict views netlists layout extract

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner and temperature
sweep: build/gmid/.swept

build/gmid/.swept: cartis/sweep.py $(VENV)/.installed
	$(PYTHON) -m cartis.cli sweep --folder build/gmid
	touch $@

# the sizing and the figures of the design at every corner of the specification, from the matrix model;
# both are written under build/, and the tests hold the committed design/ files equal to them
MODEL := cartis/analysis/matrix.py cartis/analysis/network.py cartis/analysis/extracted.py cartis/gmid.py cartis/passives.py \
	cartis/spec.py cartis/line_parasitics.py
# the build searches from the levers of the loop's last pass alone, because every start takes as long as this
# one; make starts runs them all outside CI
SIZE_START := last_pass
size: build/size/matrix_da.json

build/size/matrix_da.json: specs/matrix_da.yaml build/gmid/.swept cartis/size.py cartis/design.py $(MODEL) \
	design/parasitics.json design/line_parasitics.json
	$(PYTHON) -m cartis.cli size specs/matrix_da.yaml --design design/matrix_da.json --tables build/gmid \
		--parasitics design/parasitics.json --line-parasitics design/line_parasitics.json --output $@ --jobs $(JOBS) \
		--start $(SIZE_START)

starts: build/gmid/.swept
	$(PYTHON) -m cartis.cli size specs/matrix_da.yaml --design design/matrix_da.json --tables build/gmid \
		--parasitics design/parasitics.json --line-parasitics design/line_parasitics.json \
		--output build/size/starts.json --jobs $(JOBS) \
		> build/size/starts.txt 2>&1 || { tail -n 5 build/size/starts.txt; exit 1; }
	@grep -E '^start .*: cost|: s21_min_db' build/size/starts.txt

predict: build/predict/predicted.csv

build/predict/predicted.csv: design/matrix_da.json specs/matrix_da.yaml build/gmid/.swept cartis/predict.py $(MODEL) \
	design/parasitics.json design/line_parasitics.json
	$(PYTHON) -m cartis.cli predict --design design/matrix_da.json --spec specs/matrix_da.yaml --tables build/gmid \
		--parasitics design/parasitics.json --line-parasitics design/line_parasitics.json --output $@ \
		--crossings-output build/predict/predicted_crossings.csv \
		--jobs $(JOBS)

# take a new sizing and its figures into design/
adopt: size
	cp build/size/matrix_da.json design/matrix_da.json
	$(MAKE) predict
	cp build/predict/predicted.csv design/predicted.csv
	cp build/predict/predicted_crossings.csv design/predicted_crossings.csv

# schematics are committed in xschem/; the build writes a second copy that the tests compare
views: $(VIEWS)

$(VIEWS) &: design/matrix_da.json $(VENV)/.installed cartis/views/schematic.py cartis/cells.py cartis/design.py
	$(PYTHON) -m cartis.cli views design/matrix_da.json --folder build/xschem

$(VIEWS): cartis/views/top.py

netlists: $(NETLISTS)
netlists: build/netlist/matrix_da.spice

build/netlist/matrix_da.spice: $(TOP_SYMBOLS:%=xschem/%.sym) $(TOP_VIEWS:%=xschem/%.sch) $(COLUMN_CELLS:%=xschem/%.sch) \
	xschem/bias_cell.sch

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(GDS)

# the kit's PCell library writes a preprocessed module to the temporary folder and deletes it after loading, so
# two KLayout runs at once (the sign-off's fault builds) each get a folder of their own

build/gds/%.gds: layout/%.py layout/lib.py design/matrix_da.json cartis/passives.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r $< && rm -rf $$scratch
	@test -s $@ || { echo "klayout wrote no layout for $*"; exit 1; }

$(LINE_CELLS:%=build/gds/%.gds): layout/floorplan.py cartis/inductor.py cartis/views/deck.py

build/gds/cascaded_cell_%.gds: layout/cascaded_cell.py layout/lib.py design/matrix_da.json cartis/passives.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch CARTIS_CELL=cascaded_cell_$* klayout -zz -r $< && rm -rf $$scratch
	@test -s $@ || { echo "klayout wrote no layout for cascaded_cell_$*"; exit 1; }

build/gds/cs_cell_%.gds: layout/cs_cell.py layout/lib.py design/matrix_da.json cartis/passives.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch CARTIS_CELL=cs_cell_$* klayout -zz -r $< && rm -rf $$scratch
	@test -s $@ || { echo "klayout wrote no layout for cs_cell_$*"; exit 1; }

extract: $(EXTRACTED) $(OWN_EXTRACTED)

$(EXTRACTED) &: $(GDS) $(NETLISTS) $(CONFIG)
	signoff extract $(CONFIG) $(MAGIC_CELLS)

build/pex/spiral_test.spice: build/gds/spiral_test.gds cartis/extract.py cartis/inductor.py extract/strip_inductors.py
	$(PYTHON) -m cartis.extract spiral_test --gds $< --ports "p m vss" --output $@

# each line twice: as signoff takes it, and with the series inductance of every lead for the benches
PORTS_gate_line := rfin gate_0 gate_1 gate_2 vg1 vss
PORTS_central_line := central_0 central_1 central_2 vdd vss
PORTS_output_line := out_0 out_1 out_2 rfout vdd vss

$(LINE_CELLS:%=build/pex/%.spice): build/pex/%.spice: build/gds/%.gds cartis/extract.py cartis/inductor.py \
	extract/strip_inductors.py $(VENV)/.installed
	$(PYTHON) -m cartis.extract $* --gds $< --ports "$(PORTS_$*)" --leads build/gds/$*.leads.csv \
		--with-leads build/pex/leads/$*.spice --output $@

# the whole DA with the extracted columns and bias cell, the lines still from their schematics, and the rf
# bench's mismatch samples on it; neither is part of all or test. signoff sim exits non-zero when a row misses,
# so a run counts when it printed its samples, and the summary reads every sample's log
MIXED_CELLS := $(COLUMN_CELLS) bias_cell
MISMATCH_SAMPLES := 30

mixed: build/mixed/matrix_da.spice

build/mixed/matrix_da.spice: build/netlist/matrix_da.spice $(MIXED_CELLS:%=build/extracted/%.spice) cartis/mixed.py \
	$(VENV)/.installed
	$(PYTHON) -m cartis.mixed netlist --netlist build/netlist/matrix_da.spice --extracted build/extracted --output $@

mismatch: build/mixed/matrix_da.spice
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) rf --samples $(MISMATCH_SAMPLES) --corner tt --at temp=27 --at vdd=1.2 \
		-D matrix_da_netlist=$< --out build/mismatch/tt > build/mismatch/tt.txt 2>&1; \
		grep -q ' mismatch: ' build/mismatch/tt.txt || { tail -n 5 build/mismatch/tt.txt; exit 1; }
	signoff sim $(CONFIG) rf --samples $(MISMATCH_SAMPLES) --corner ss --at temp=85 --at vdd=1.08 \
		-D matrix_da_netlist=$< --out build/mismatch/ss > build/mismatch/ss.txt 2>&1; \
		grep -q ' mismatch: ' build/mismatch/ss.txt || { tail -n 5 build/mismatch/ss.txt; exit 1; }
	$(PYTHON) -m cartis.mixed summary --samples $(MISMATCH_SAMPLES) tt_27C_1.2V=build/mismatch/tt \
		ss_85C_1.08V=build/mismatch/ss > build/mismatch/summary.txt
	@cat build/mismatch/summary.txt

# the rf bench at every corner of the specification on the netlist $< into the folder $(1), outside all and test;
# signoff sim exits non-zero when a row misses, so a run counts when it printed its rows
define every_corner
	@mkdir -p $(1)
	signoff sim $(CONFIG) rf --samples 0 -D matrix_da_netlist=$< --out $(1)/signoff > $(1)/rf.txt 2>&1; \
		grep -Eq '^row s21, [^:]*: [-+]?[0-9.]+ dB' $(1)/rf.txt || { tail -n 5 $(1)/rf.txt; exit 1; }
	@grep '^row' $(1)/rf.txt
endef

# on the netlist with the extracted columns and bias cell
corners-extracted: build/mixed/matrix_da.spice
	$(call every_corner,build/corners)

# the whole DA with every cell and line extracted, and the rf bench at every corner of the specification on it,
# outside all and test until the top is drawn; a run counts when it printed its rows
lines-extracted: build/lines/matrix_da.spice
	$(call every_corner,build/lines)

build/lines/matrix_da.spice: build/netlist/matrix_da.spice $(MIXED_CELLS:%=build/extracted/%.spice) \
	$(LINE_CELLS:%=build/pex/%.spice) cartis/mixed.py $(VENV)/.installed
	$(PYTHON) -m cartis.mixed netlist --netlist build/netlist/matrix_da.spice --extracted build/extracted \
		--lines build/pex/leads --output $@

# the rf bench at the crossings of process and passive corners on the same netlist, outside all and test; a run
# counts when it printed its figures, and its folder is emptied first to keep a failed run from leaving the
# figures of an earlier one
CROSSINGS := slow_cold slow_hot slow_hot_fast_passives fast_hot_low fast_hot_high passives_against_transistors \
	transistors_against_passives
CROSSING_RUNS := $(CROSSINGS:%=build/crossings/%.txt)

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m cartis.crossings summary build/crossings > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# the same crossings on the DA with every cell and line extracted
LINE_CROSSING_RUNS := $(CROSSINGS:%=build/crossings/lines/%.txt)

crossings-lines: $(LINE_CROSSING_RUNS)
	$(PYTHON) -m cartis.crossings summary build/crossings/lines > build/crossings/lines/summary.txt
	@cat build/crossings/lines/summary.txt

# one crossing's run into the folder beside its log; every make runs the bench afresh
define crossing_run
	rm -rf $(@D)/$*
	@mkdir -p $(@D)
	at=$$($(PYTHON) -m cartis.crossings at $*) || exit 1; \
		signoff sim signoff/crossings.toml rf --samples 0 --corner $* $$at -D matrix_da_netlist=$< \
		--out $(@D)/$* > $@ 2>&1; \
		grep -q '^rf $* temp=[^:]*: [a-z0-9_]*=[-+.0-9]' $@ || { tail -n 5 $@; exit 1; }
endef

.PHONY: $(CROSSING_RUNS) $(LINE_CROSSING_RUNS)
$(CROSSING_RUNS): build/crossings/%.txt: build/mixed/matrix_da.spice
	$(crossing_run)

$(LINE_CROSSING_RUNS): build/crossings/lines/%.txt: build/lines/matrix_da.spice
	$(crossing_run)

# the kit's latch-up rule LU.b on every drawn cell, measured from the farthest point of each N+ Activ shape to the
# nearest substrate tie; the kit's deck flags a shape only where no part of it comes near a tie. pytest runs the
# same check on every cell
latchup: $(GDS) $(VENV)/.installed
	$(PYTHON) -m cartis.latchup $(GDS)

# extra capacitance and source resistance of the drawn columns per unit width, refit every time into design/,
# where it is committed with cartis/parasitics.py; outside all and test, whose pytest refits it and holds the
# committed table to it within 2%
parasitics: $(COLUMN_CELLS:%=build/extracted/%.spice) $(COLUMN_CELLS:%=build/netlist/%.spice) $(VENV)/.installed
	$(PYTHON) -m cartis.parasitics fit --table design/parasitics.json --jobs $(JOBS)

# the drawn lines' wiring capacitance and lead inductance on the schematic's nodes, refit into design/ like the
# columns' table; outside all and test, whose pytest refits it and compares the committed table with it
line-parasitics: $(OWN_EXTRACTED) $(LINE_CELLS:%=build/netlist/%.spice) $(VENV)/.installed
	$(PYTHON) -m cartis.line_parasitics fit --table design/line_parasitics.json

# pytest runs one test at a time, so the sign-off runs beside it; neither writes what the other reads, and
# the sign-off's verdict is printed after the tests
test: all
	$(PYTHON) -m pytest -q > build/pytest.txt 2>&1 & tests=$$!; \
		signoff run $(CONFIG) > build/signoff.txt 2>&1; verdict=$$?; \
		wait $$tests; status=$$?; \
		cat build/pytest.txt build/signoff.txt; \
		echo "open items (signoff/pending):"; cat signoff/pending; \
		test $$status -eq 0 && test $$verdict -eq 0

clean:
	rm -rf build
