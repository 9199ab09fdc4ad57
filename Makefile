# Quelm build

PYTHON ?= python3
BUILD := build

# Cells drawn so far, the rest stand in signoff/pending
CELLS := CML_BUF_X1 CML_BIAS
CORNERS := tt_1p20V_25C ss_1p08V_125C

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
LIB := $(CORNERS:%=$(BUILD)/lib/quelm_%.lib)
MACROS := layout/quelm.rb cells/design_points.yaml quelm/design_points.py quelm/layout.py

.PHONY: all check-points gds lef lib views test pytest signoff clean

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
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# Abstracts from the layout
lef: $(LEF)

# Liberty, pins and area only until the characteriser lands
lib: $(LIB)

$(BUILD)/lib/quelm_tt_1p20V_25C.lib: $(LEF) quelm/liberty.py
	@mkdir -p $(BUILD)/lib
	$(PYTHON) -m quelm.liberty --corner tt --lef-dir $(BUILD)/lef -o $@

$(BUILD)/lib/quelm_ss_1p08V_125C.lib: $(LEF) quelm/liberty.py
	@mkdir -p $(BUILD)/lib
	$(PYTHON) -m quelm.liberty --corner ss --lef-dir $(BUILD)/lef -o $@

# Copy the built LEF and Liberty over the committed ones, which signoff's
# rebuilt check holds equal to what make builds
views: lef lib
	cp $(LEF) lef/
	cp $(LIB) lib/

# Tests in the architecture's CI order, each stage timed
STAGE = begin=$$(date +%s); echo "=== stage $(1)"; $(2); echo "=== stage $(1): $$(( $$(date +%s) - begin )) s"

test:
	@$(call STAGE,central cells,$(MAKE) --no-print-directory all)
	@$(call STAGE,project tests,$(PYTHON) -m pytest -q tests)
	@$(call STAGE,signoff,signoff run signoff/quelm.toml)

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/quelm.toml

clean:
	rm -rf $(BUILD)
