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

# Refuse to start without the kit and the tools, as .ci/run does; clean needs neither
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error $(PDK_ROOT)/ihp-sg13g2 is missing; PDK_ROOT must hold the IHP SG13G2 kit)
endif
$(foreach tool,ngspice klayout magic netgen signoff xschem openvaf $(PYTHON_BASE),\
  $(if $(shell command -v $(tool) 2>/dev/null),,$(error $(tool) is not on PATH)))
endif

.PHONY: setup size netlist layout extraction reduction reduction-check response views view-files datasheet pytest signoff test ledger mc predict bound parasitics clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

size: setup
	$(PYTHON) -m bareareasizer.cli size --sizing $(SIZING)
	$(MAKE) layout
	$(MAKE) response
	$(MAKE) view-files

netlist: setup
	$(PYTHON) -m bareareasizer.cli netlist --sizing $(SIZING)

layout: $(GDS)

# Run layout/CELL.py with the given outputs. The kit's PCell library writes and removes its modules in
# TMPDIR whenever KLayout starts, so two runs that share one folder can lose a file to each other; every
# run gets a folder of its own.
define klayout_run
@mkdir -p build/gds build/tmp
scratch=$$(mktemp -d "$(CURDIR)/build/tmp/klayout-$(1).XXXXXX") && \
status=0 && TMPDIR="$$scratch" klayout -zz -r layout/$(1).py -rd sizing=$(SIZING) $(2) || status=$$?; \
rm -rf "$$scratch"; exit $$status
endef

build/gds/%.gds: layout/%.py layout/geometry.py bareareasizer/sizing.py $(SIZING)
	$(call klayout_run,$*,-rd out=$@)

# The tile places the two drawn cells, and its script also writes the copy with its fill as drawn metal
TILE_METAL_FILL := build/gds/gm1_z1_tile.metal_fill.gds
build/gds/gm1_z1_tile.gds $(TILE_METAL_FILL) &: layout/gm1_z1_tile.py layout/geometry.py bareareasizer/sizing.py \
		$(SIZING) build/gds/gm1.gds build/gds/z1_path.gds
	$(call klayout_run,gm1_z1_tile,-rd out=build/gds/gm1_z1_tile.gds -rd metal_fill=$(TILE_METAL_FILL))

# The tile's own extraction, its fill as floating metal eliminated
OWN_EXTRACTION := build/extracted_own/gm1_z1_tile.spice
extraction: $(OWN_EXTRACTION)

$(OWN_EXTRACTION): $(TILE_METAL_FILL) cells/gm1_z1_tile.spice bareareasizer/fill_extraction.py | setup
	$(PYTHON) -m bareareasizer.fill_extraction --layout $(TILE_METAL_FILL) \
		--schematic cells/gm1_z1_tile.spice --out $@ --ngspice IN OUT xpath1_s

# The reduced netlist that signoff simulates, held to the full one on its AC driving points
REDUCED := build/extracted_own/gm1_z1_tile.reduced.spice
reduction: $(REDUCED)

$(REDUCED): $(OWN_EXTRACTION) bareareasizer/reduction.py | setup
	$(PYTHON) -m bareareasizer.reduction --netlist $(OWN_EXTRACTION) --out $@ --ac IN OUT xpath1_s

# The reduced netlist against the full one on the rf bench at four points; run it whenever the layout or the
# reduction changes, and enter it in the run ledger
reduction-check: $(REDUCED)
	$(PYTHON) benches/reduction_check.py --full $(OWN_EXTRACTION) --reduced $(REDUCED)

# Response of the reduced netlist at tt and 1 GHz, which the Verilog-A model is fitted to; run it whenever the layout or
# the reduction changes, then make views
RESPONSE := views/gm1_z1_tile_response.toml
response: $(REDUCED)
	$(PYTHON) -m bareareasizer.behavioural measure --netlist $(REDUCED) --corner tt --flo 1e9 --out $(RESPONSE)

# The tile's views. The symbol and the LEF follow the sizing and the drawn tile, the Verilog-A model the measured
# response, and each is checked as it is written; the datasheet follows the report of the last signoff run.
VIEWS_OUT ?= views
views: view-files datasheet

view-files: build/gds/gm1_z1_tile.gds | setup
	@mkdir -p $(VIEWS_OUT) build/osdi
	$(PYTHON) -m bareareasizer.views symbol --out $(VIEWS_OUT)/gm1_z1_tile.sym
	$(PYTHON) -m bareareasizer.views lef --gds build/gds/gm1_z1_tile.gds --out $(VIEWS_OUT)/gm1_z1_tile.lef
	$(PYTHON) -m bareareasizer.views check --symbol $(VIEWS_OUT)/gm1_z1_tile.sym --lef $(VIEWS_OUT)/gm1_z1_tile.lef \
		--gds build/gds/gm1_z1_tile.gds
	$(PYTHON) -m bareareasizer.behavioural fit --response $(RESPONSE) --out $(VIEWS_OUT)/gm1_z1_tile.va \
		--osdi build/osdi/gm1_z1_tile.osdi

datasheet: | setup
	$(PYTHON) -m bareareasizer.cli datasheet --report build/signoff/gm1_z1_tile --out $(VIEWS_OUT)

pytest: setup
	$(PYTHON) -m pytest tests

signoff: setup
	signoff run $(CONFIG)

# Build every view from source, then test and sign off; signoff compares the built views with the committed ones,
# and the datasheet is written from its report
test: setup
	rm -rf build/gds build/cells build/sizing build/extracted_own build/views
	$(PYTHON) -m bareareasizer.cli netlist --sizing $(SIZING) --out build/cells
	$(PYTHON) -m bareareasizer.cli size --equations-only --sizing $(SIZING) --out build/sizing/gm1_z1_tile.json
	$(MAKE) layout
	$(MAKE) reduction
	$(MAKE) view-files VIEWS_OUT=build/views
	$(MAKE) pytest
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) datasheet VIEWS_OUT=build/views || status=$$((status ? status : 1)); \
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
