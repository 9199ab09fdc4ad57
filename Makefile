# Quelm build

PYTHON ?= python3
BUILD := build

# ngspice workers of the characteriser, one thread each
JOBS ?= 2

# Cells drawn so far, the rest stand in signoff/pending
CELLS := CML_BUF_X1 CML_BIAS CML_DLAT CML_DFF
CORNERS := tt_1p20V_25C ss_1p08V_125C

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
LIB := $(CORNERS:%=$(BUILD)/lib/quelm_%.lib)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
MACROS := layout/quelm.rb layout/latch_core.rb cells/design_points.yaml quelm/design_points.py quelm/layout.py

.PHONY: all check-points gds lef extract lib verilog views test pytest signoff clean

all: check-points gds lef lib

# Design points
check-points:
	$(PYTHON) -m quelm.design_points check

# Layout, one klayout batch per cell
gds: $(GDS)

define cell_rules
$(BUILD)/gds/$(1).gds: cells/$(1)/$(1).rb $(MACROS)
	$(PYTHON) -m quelm.layout $(1)

$(BUILD)/lef/$(1).lef: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl quelm/lef.py
	@mkdir -p $(BUILD)/lef
	$(PYTHON) -m quelm.lef $$< cells/$(1)/$(1).cdl -o $$@

$(BUILD)/extracted/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl
	signoff extract signoff/quelm.toml $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# Abstracts from the layout
lef: $(LEF)

# Extracted netlists, the ones that signoff simulates
extract: $(EXTRACTED)

# Liberty of both corners, characterised in parallel on the extracted netlists
lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) quelm/characterise.py quelm/liberty.py quelm/bench.py quelm/measure.py signoff/quelm.toml
	$(PYTHON) -m quelm.characterise --jobs $(JOBS)

# Specify delays of the Verilog models from the typical Liberty
verilog: $(BUILD)/lib/quelm_tt_1p20V_25C.lib
	$(PYTHON) -m quelm.verilog

# Copy the built LEF and Liberty over the committed ones, which signoff's
# rebuilt check holds equal to what make builds
views: lef lib verilog
	cp $(LEF) lef/
	cp $(LIB) lib/

# Datasheets from the last signoff run and the committed Liberty
.PHONY: datasheets
datasheets:
	$(PYTHON) -m quelm.datasheet

# Quelm rule deck on one batch of every drawn cell, failing on any marker
QUELM_BATCH := $(BUILD)/gds/quelm_batch.gds

.PHONY: quelm-drc
quelm-drc: $(QUELM_BATCH) rules/quelm.drc rules/quelm_rules.yaml
	@mkdir -p $(BUILD)/drc
	klayout -b -r rules/quelm.drc -rd input=$(QUELM_BATCH) -rd rules=rules/quelm_rules.yaml -rd report=$(BUILD)/drc/quelm_batch.lyrdb

$(QUELM_BATCH): $(GDS) quelm/batch.py
	$(PYTHON) -m quelm.batch $(GDS) -o $@

# Routed block of the drawn cells, placed and routed by OpenROAD from the
# committed LEFs and merged with the cells' GDS, then its pair report
BLOCK_DIR ?= $(BUILD)/block
BLOCK_LEF ?= lef
BLOCK_SOURCES := block/quelm_block.v block/place_route.tcl block/merge_gds.py block/check_nets.py

.PHONY: block
block: $(GDS) $(BLOCK_SOURCES) quelm/block.py
	@mkdir -p $(BLOCK_DIR)
	QUELM_CELLS="$(CELLS)" QUELM_BLOCK_DIR=$(BLOCK_DIR) QUELM_LEF_DIR=$(BLOCK_LEF) QUELM_GDS_DIR=$(BUILD)/gds QUELM_PYTHON=$(PYTHON) \
		openroad -exit block/place_route.tcl
	$(PYTHON) -m quelm.block report --def $(BLOCK_DIR)/quelm_block.def --output $(BLOCK_DIR)/pairs.txt

# Register at transistor level at ss and tt, on the routed DEF and the
# extracted cells as they stand, which it does not rebuild. signoff runs the
# same deck as its bench register and judges its rows.
.PHONY: block-spice
block-spice:
	$(PYTHON) -m quelm.register --def $(BLOCK_DIR)/quelm_block.def --extracted $(BUILD)/extracted --output $(BUILD)/register

# Logic simulation of the block's netlist with the cells' models and their
# specify delays, which must shift a pattern through the four stages
.PHONY: block-sim
block-sim: block/tb_register.v block/quelm_block.v $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@mkdir -p $(BLOCK_DIR)
	iverilog -g2012 -gspecify -DUSE_POWER_PINS -o $(BLOCK_DIR)/tb_register.vvp block/tb_register.v block/quelm_block.v $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	vvp -n $(BLOCK_DIR)/tb_register.vvp

# Study variants of CML_DLAT at the grid's corners, each in build/variants/NAME,
# judged by signoff on drc, lvs and pex
.PHONY: variants study-variants
variants: $(BUILD)/extracted/CML_BIAS.spice cells/CML_DLAT/CML_DLAT.rb cells/CML_DLAT/CML_DLAT.cdl.in $(MACROS) quelm/variants.py
	$(PYTHON) -m quelm.variants

study-variants: variants
	signoff run signoff/study.toml --only drc,lvs,pex

# Tests in the architecture's CI order, each stage timed, stopping at the first that fails
STAGE = begin=$$(date +%s); echo "=== stage $(1)"; $(2) || { echo "=== stage $(1) failed"; exit 1; }; echo "=== stage $(1): $$(( $$(date +%s) - begin )) s"

test:
	@$(call STAGE,central cells,$(MAKE) --no-print-directory all)
	@$(call STAGE,routed block,$(MAKE) --no-print-directory block)
	@$(call STAGE,block sim,$(MAKE) --no-print-directory block-sim)
	@$(call STAGE,study variants,$(MAKE) --no-print-directory study-variants)
	@$(call STAGE,quelm deck,$(MAKE) --no-print-directory quelm-drc)
	@$(call STAGE,project tests,$(PYTHON) -m pytest -q tests)
	@$(call STAGE,signoff,signoff run signoff/quelm.toml)

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/quelm.toml

clean:
	rm -rf $(BUILD)
