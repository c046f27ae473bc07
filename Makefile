PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/matrix_da.toml
CELLS := cascaded_cell cs_cell spiral_test
# cells that signoff extracts; the others hold an inductor2 and get the project's own extraction
MAGIC_CELLS := cascaded_cell cs_cell
OWN_CELLS := spiral_test
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export KLAYOUT_PATH

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VIEWS := $(CELLS:%=build/xschem/%.sch)
EXTRACTED := $(MAGIC_CELLS:%=build/extracted/%.spice)
OWN_EXTRACTED := $(OWN_CELLS:%=build/pex/%.spice)

.PHONY: all venv sweep views netlists layout extract test clean

all: venv sweep views netlists layout extract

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

# schematics are committed in xschem/; the build writes a second copy that the tests compare
views: $(VIEWS)

$(VIEWS) &: design/matrix_da.json $(VENV)/.installed cartis/views/schematic.py cartis/cells.py cartis/design.py
	$(PYTHON) -m cartis.cli views design/matrix_da.json --folder build/xschem

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/lib.py design/matrix_da.json
	@mkdir -p build/gds
	klayout -zz -r $<
	@test -s $@ || { echo "klayout wrote no layout for $*"; exit 1; }

extract: $(EXTRACTED) $(OWN_EXTRACTED)

$(EXTRACTED) &: $(GDS) $(NETLISTS) $(CONFIG)
	signoff extract $(CONFIG) $(MAGIC_CELLS)

build/pex/spiral_test.spice: build/gds/spiral_test.gds cartis/extract.py cartis/inductor.py extract/strip_inductors.py
	$(PYTHON) -m cartis.extract spiral_test --gds $< --ports "p m vss" --output $@

test: all
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
