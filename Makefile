SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
BUILD := build
CELLS := yadek_dfftspc_1 yadek_dffetspc_1 yadek_buf_4 yadek_div23pt_1 yadek_div23hd_1 yadek_inv_1 yadek_nand2_1 yadek_nor2_1 yadek_tie_1 yadek_tap_1 yadek_fill_1
FIGURES := $(filter-out doc/figures/yadek_fill_1.png,$(CELLS:%=doc/figures/%.png))
CHARACTERISED := yadek_dfftspc_1 yadek_dffetspc_1 yadek_buf_4 yadek_div23pt_1 yadek_div23hd_1 yadek_inv_1 yadek_nand2_1 yadek_nor2_1 yadek_tie_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
GENERATOR := yadek/layout.py yadek/template.py yadek/views.py tech/yadek7t.toml
CHARACTERISER := yadek/characterise.py yadek/spice.py

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
comma := ,
empty :=
space := $(empty) $(empty)
joined = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all cells extract characterise views figures datasheet decks kit-findings kit-check signoff test unit simulation clean block block-supply

all: signoff

cells: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/lef/yadek7t.lef

$(BUILD)/gds/%.gds: cells/%/layout.py $(GENERATOR)
	$(PYTHON) -m yadek.layout $*

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds
	@test -f $@

$(BUILD)/lef/yadek7t.lef: tech/yadek7t.toml yadek/views.py yadek/template.py
	$(PYTHON) -m yadek.views site $@

extract: $(CHARACTERISED:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	signoff extract signoff/yadek.toml $*

$(BUILD)/char/results.json: $(CHARACTERISED:%=$(BUILD)/extracted/%.spice) $(CHARACTERISER)
	$(PYTHON) -m yadek.characterise $(CHARACTERISED) --out $@

characterise: $(CORNERS:%=$(BUILD)/lib/yadek_%.lib)

$(BUILD)/lib/yadek_%.lib: $(BUILD)/char/results.json yadek/liberty.py
	$(PYTHON) -m yadek.liberty $< --out $(BUILD)/lib

# copies the rebuilt LEF and Liberty over the committed views and writes the Verilog specify blocks,
# after a layout or characterisation change
views: cells characterise
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/yadek7t.lef lef/
	mkdir -p lib
	cp $(CORNERS:%=$(BUILD)/lib/yadek_%.lib) lib/
	$(PYTHON) -m yadek.views specify lib/yadek_typ_1p20V_25C.lib $(foreach c,$(CHARACTERISED),cells/$(c)/$(c).v)

BLOCK_CONFIG ?= block/div89/config.mk
BLOCK_NETLIST ?= block/div89/div89.v
BLOCK_WORK := $(BUILD)/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/yadek/div89/base
NUM_CORES ?= 2

block: $(BUILD)/block/6_final.odb $(BUILD)/block/6_final.gds

# the flow runs from FLOW_HOME with its work folder under build/; TMPDIR stays short because abc hangs on a long one
$(BUILD)/block/6_final.odb $(BUILD)/block/6_final.gds &: $(BLOCK_CONFIG) $(BLOCK_NETLIST) block/div89/div89.sdc \
        block/div89/keep.tcl $(wildcard platform/yadek/*) $(CELLS:%=$(BUILD)/gds/%.gds) $(wildcard lef/*.lef lib/*.lib)
	rm -rf $(BLOCK_WORK)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) WORK_HOME=$(abspath $(BLOCK_WORK)) \
	    NUM_CORES=$(NUM_CORES) finish
	$(PYTHON) -m block.div89.kept $(BLOCK_NETLIST) $(BLOCK_RESULTS)/6_final.v
	cp $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BUILD)/block/

# the supply current of each instance at 2.5 GHz, and the current of every rail segment of the routed block
block-supply: extract block
	$(PYTHON) -m block.div89.supply > $(BUILD)/block/supply.txt
	$(PYTHON) -m block.div89.rails

figures: $(FIGURES)

doc/figures/%.png: $(BUILD)/gds/%.gds yadek/picture.py
	klayout -zz -r yadek/picture.py -rd gds=$< -rd png=$@ -rd width=1400

# the three decks on the library; each runs, and the target fails if any flags something or cannot run.
# The tap and fill cells hold no transistors, which the floating-node and header-tap decks refuse.
LOGIC_CELLS := $(filter-out yadek_tap_1 yadek_fill_1,$(CELLS))
LOGIC_GDS := $(call joined,$(LOGIC_CELLS:%=$(BUILD)/gds/%.gds))
LOGIC_SPICE := $(call joined,$(foreach c,$(LOGIC_CELLS),cells/$(c)/$(c).spice))

decks: cells
	status=0; \
	klayout -b -r decks/pin_access.py -rd gds=$(call joined,$(CELLS:%=$(BUILD)/gds/%.gds)) \
	    -rd lef=$(call joined,$(CELLS:%=$(BUILD)/lef/%.lef)) -rd template=tech/yadek7t.toml \
	    -rd report=$(BUILD)/decks/pin_access.lyrdb -rd text=$(BUILD)/decks/pin_access.txt || status=1; \
	klayout -b -r decks/floating_nodes.py -rd gds=$(LOGIC_GDS) -rd template=tech/yadek7t.toml -rd modes=cells \
	    -rd spice=$(LOGIC_SPICE) -rd report=$(BUILD)/decks/floating_nodes.lyrdb \
	    -rd text=$(BUILD)/decks/floating_nodes.txt || status=1; \
	klayout -b -r decks/header_taps.py -rd gds=$(LOGIC_GDS) -rd template=tech/yadek7t.toml \
	    -rd spice=$(LOGIC_SPICE) -rd report=$(BUILD)/decks/header_taps.lyrdb \
	    -rd text=$(BUILD)/decks/header_taps.txt || status=1; \
	exit $$status

# the three decks on the kit's sg13g2_stdcell; findings are accepted, a deck that cannot run is not
kit-findings:
	$(PYTHON) -m yadek.kit_findings --gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds --lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef \
	    --techlef $(KIT_CELLS)/lef/sg13g2_tech.lef --out doc/kit_findings.rst

# the datasheet, from the characterisation and the benches of the last signoff run
datasheet:
	$(PYTHON) -m yadek.datasheet yadek_dfftspc_1 yadek_dffetspc_1 yadek_div23pt_1 yadek_div23hd_1 yadek_buf_4 yadek_inv_1 yadek_nand2_1 yadek_nor2_1 yadek_tie_1

signoff: cells extract characterise block
	signoff run signoff/yadek.toml | tee $(BUILD)/signoff.txt

unit:
	$(PYTHON) -m pytest -q tests --ignore=tests/simulation

# comparisons with second simulations, on the built netlists, one worker a core
simulation: extract
	$(PYTHON) -m pytest -q -n $$(nproc) tests/simulation

# the committed kit findings equal a fresh run
kit-check:
	$(PYTHON) -m yadek.kit_findings --gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds --lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef \
	    --techlef $(KIT_CELLS)/lef/sg13g2_tech.lef --out $(BUILD)/decks/kit_findings.rst
	cmp $(BUILD)/decks/kit_findings.rst doc/kit_findings.rst

test: unit
	$(MAKE) all
	$(MAKE) decks
	$(MAKE) kit-check
	$(MAKE) simulation
	$(MAKE) block-supply
	tail -n 1 $(BUILD)/signoff.txt | grep -E '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf $(BUILD)
