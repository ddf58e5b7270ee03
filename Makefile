PYTHON ?= python3
BUILD := build
CELLS := kavit_unit_source
SIZES := kavit/sizes.toml
XSCHEMRC := xschem/xschemrc

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all build test signoff unit clean

all: build signoff

build: $(GDS) $(NETLISTS)

# LAYOUTS
$(BUILD)/gds/%.gds: $(SIZES) $(wildcard kavit/*.py kavit/layout/*.py)
	$(PYTHON) -m kavit.layout $* $@

# LVS NETLISTS
$(BUILD)/netlist/%.spice: xschem/%.sch $(SIZES) $(XSCHEMRC)
	$(PYTHON) -m kavit.netlist $< $@

# TESTS
unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/kavit_dac.toml

test: unit
	signoff run signoff/kavit_dac.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
