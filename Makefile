# BareAreaSizer

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZING := sizing/gm1_z1_tile.json
HAND := sizing/hand.json
SAMPLES ?= 30
LO ?= 1g
CONFIG := signoff/gm1_z1_tile.toml
LAYOUT_CELLS := gm1 z1_path gm1_z1_tile
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

export PDK := ihp-sg13g2
export KLAYOUT_PATH

.PHONY: setup size netlist layout pytest signoff test ledger mc predict bound parasitics clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

size: setup
	$(PYTHON) -m bareareasizer.cli size --sizing $(SIZING)
	$(MAKE) layout

netlist: setup
	$(PYTHON) -m bareareasizer.cli netlist --sizing $(SIZING)

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/geometry.py bareareasizer/sizing.py $(SIZING)
	@mkdir -p build/gds
	klayout -zz -r layout/$*.py -rd sizing=$(SIZING) -rd out=$@

# The tile places the two drawn cells
build/gds/gm1_z1_tile.gds: build/gds/gm1.gds build/gds/z1_path.gds

pytest: setup
	$(PYTHON) -m pytest tests

signoff:
	signoff run $(CONFIG)

# Build every view from source, then test and sign off
test: setup
	rm -rf build/gds build/cells build/sizing
	$(PYTHON) -m bareareasizer.cli netlist --sizing $(SIZING) --out build/cells
	$(PYTHON) -m bareareasizer.cli size --equations-only --sizing $(SIZING) --out build/sizing/gm1_z1_tile.json
	$(MAKE) layout
	$(MAKE) pytest
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

predict: setup
	$(PYTHON) -m bareareasizer.cli predict --sizing $(SIZING)

bound: setup
	$(PYTHON) -m bareareasizer.cli bound --sizing $(SIZING)

parasitics: setup
	$(PYTHON) -m bareareasizer.parasitics fit --sizing $(HAND)

ledger: setup netlist layout
	$(PYTHON) benches/ledger.py

# More mismatch samples of the rf bench at tt, for example make mc SAMPLES=100 LO=0.5g,2g
mc: setup
	$(PYTHON) benches/mc.py --samples $(SAMPLES) --lo $(LO)

clean:
	rm -rf build
