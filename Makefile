VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CELLS := kavit_unit_source kavit_switch_pair_w1 kavit_switch_pair_w2 kavit_switch_pair_w4 kavit_switch_pair_w8 kavit_switch_driver kavit_driver_strip kavit_unit_array kavit_cascode_mirror kavit_decap kavit_subdac kavit_dac_core kavit_amux kavit_load kavit_clock_buffer kavit_dac
SIZES := kavit/sizes.toml
XSCHEMRC := xschem/xschemrc

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

# Bench post scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build test signoff unit clean tone-timing

all: build signoff

build: $(GDS) $(NETLISTS)

# PYTHON ENVIRONMENT
$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

# LAYOUTS
$(BUILD)/gds/%.gds: $(VENV)/installed $(SIZES) $(wildcard kavit/*.py kavit/layout/*.py kavit/check/*.py)
	$(PYTHON) -m kavit.layout $* $@

# LVS NETLISTS
$(BUILD)/netlist/%.spice: $(VENV)/installed xschem/%.sch $(SIZES) $(XSCHEMRC)
	$(PYTHON) -m kavit.netlist xschem/$*.sch $@

$(BUILD)/netlist/kavit_unit_array.spice: xschem/kavit_unit_source.sch xschem/kavit_unit_source.sym
$(BUILD)/netlist/kavit_subdac.spice: xschem/kavit_switch_pair_w1.sch xschem/kavit_switch_pair_w1.sym \
	xschem/kavit_switch_pair_w2.sch xschem/kavit_switch_pair_w2.sym xschem/kavit_switch_pair_w4.sch xschem/kavit_switch_pair_w4.sym \
	xschem/kavit_switch_pair_w8.sch xschem/kavit_switch_pair_w8.sym
$(BUILD)/netlist/kavit_dac_core.spice: xschem/kavit_unit_array.sch xschem/kavit_unit_array.sym \
	xschem/kavit_subdac.sch xschem/kavit_subdac.sym xschem/kavit_cascode_mirror.sch xschem/kavit_cascode_mirror.sym \
	xschem/kavit_decap.sch xschem/kavit_decap.sym xschem/kavit_unit_source.sch xschem/kavit_unit_source.sym
$(BUILD)/netlist/kavit_driver_strip.spice: xschem/kavit_switch_driver.sch xschem/kavit_switch_driver.sym
$(BUILD)/netlist/kavit_dac.spice: xschem/kavit_dac_core.sch xschem/kavit_dac_core.sym \
	xschem/kavit_driver_strip.sch xschem/kavit_driver_strip.sym xschem/kavit_switch_driver.sch xschem/kavit_switch_driver.sym \
	xschem/kavit_amux.sch xschem/kavit_amux.sym xschem/kavit_clock_buffer.sch xschem/kavit_clock_buffer.sym \
	xschem/kavit_load.sch xschem/kavit_load.sym \
	xschem/kavit_unit_array.sch xschem/kavit_unit_array.sym xschem/kavit_subdac.sch xschem/kavit_subdac.sym \
	xschem/kavit_cascode_mirror.sch xschem/kavit_cascode_mirror.sym xschem/kavit_decap.sch xschem/kavit_decap.sym \
	xschem/kavit_unit_source.sch xschem/kavit_unit_source.sym xschem/kavit_switch_pair_w1.sch xschem/kavit_switch_pair_w1.sym xschem/kavit_switch_pair_w2.sch xschem/kavit_switch_pair_w2.sym \
	xschem/kavit_switch_pair_w4.sch xschem/kavit_switch_pair_w4.sym xschem/kavit_switch_pair_w8.sch xschem/kavit_switch_pair_w8.sym

# TESTS
unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/kavit_dac.toml

test: unit
	signoff run signoff/kavit_dac.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# TONE RUN BY HAND
# The tone timing deck at tt outside signoff: the kit's models, the block's netlist and the
# deck below its title line. TONE_NETLIST may name other netlist files, such as a stand-in.
# The start-up file holds the settings that signoff gives ngspice. Without ng_nomodcheck and
# the hsa behaviour, reading the kit's models for the block took over a minute longer
TONE_NETLIST ?= $(BUILD)/extracted/kavit_dac.spice
TONE_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

$(BUILD)/tone/tone_timing.sp: benches/tone_timing.sp $(TONE_NETLIST)
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $(@D)/.spiceinit
	{ head -n 1 $<; echo ".lib $(TONE_MODELS) tt"; echo ".temp 27"; echo ".param vdd=1.8"; \
	  for file in $(TONE_NETLIST); do echo ".include $(abspath $$file)"; done; tail -n +2 $<; } > $@

tone-timing: $(BUILD)/tone/tone_timing.sp
	cd $(BUILD)/tone && ngspice -b tone_timing.sp

clean:
	rm -rf $(BUILD)
