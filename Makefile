SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
# Benches call python3 by name, and signoff passes PATH on to them, so the
# environment's bin goes first. System packages stay visible for the flow's
# own scripts.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
JOBS ?= $(shell nproc)
# the drawn blocks' configurations run beside the converter's on a quarter of the cores
BLOCK_JOBS := $(shell echo $$(( $(JOBS) / 4 > 0 ? $(JOBS) / 4 : 1 )))
ADC_JOBS := $(shell echo $$(( $(JOBS) - $(BLOCK_JOBS) > 0 ? $(JOBS) - $(BLOCK_JOBS) : 1 )))
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all venv rtl gds merged picture gmid run test check signoff pending crossings datasheet clean

all: run

# PYTHON PACKAGES
# A virtual environment under build/, because a distribution's own Python is
# externally managed and pip can't install into it.
$(VENV)/ready:
	@rm -rf $(VENV)
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy gdstk
	@touch $@

venv: $(VENV)/ready

# LOGIC
build/rtl/adc_logic.vvp: rtl/adc_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/adc_logic.vvp

# DRAWN BLOCKS
# built in every run from their scripts, never committed
DRAWN = adc_mdac1 adc_mdac2 adc_mdac3

build/gds/%.gds: layout/%.py layout/kit.py | $(VENV)/ready
	$(PYTHON) layout/$*.py $@

gds: $(DRAWN:%=build/gds/%.gds)

# The converter runs each drawn block from Magic's netlist with its parallel
# units entered once, as the schematics enter them. Each block's own
# configuration signs off on Magic's netlist itself.
MERGED = $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds tools/merge_units.py | $(VENV)/ready
	$(SIGNOFF) extract signoff/$(patsubst adc_%,%,$*).toml $*
	$(PYTHON) tools/merge_units.py build/extracted/$*.spice $@

merged: $(MERGED)

# the datasheet's pictures of the layouts, committed with their generator
picture: gds
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/gds/$$block.gds doc/$${block}_layout.png; done

# GM/ID TABLES
gmid: venv
	@mkdir -p build/gmid
	cd build/gmid && ngspice -b ../../gmid/sweep.sp > sweep.log
	$(PYTHON) gmid/tables.py build/gmid

# CONVERTER AT TYPICAL
run: venv rtl gds merged
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt
	@$(PYTHON) -m adcmeas.show build/signoff/adc.sim.ramp/spec/ramp/tt/samples.txt

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

# The verdict is read after the open items are printed, so that CI always
# shows them. Only SIGNOFF PASS is signed off; OPEN means every miss is listed.
# The drawn blocks' configurations run one after another beside the
# converter's, on a quarter of the cores.
BLOCK_CONFIGS = $(DRAWN:adc_%=signoff/%.toml)

signoff: venv rtl gds merged
	@mkdir -p build
	for config in $(BLOCK_CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(BLOCK_JOBS) > build/signoff-$$(basename $$config .toml).log 2>&1; \
	done & \
	$(SIGNOFF) run $(CONFIG) -j $(ADC_JOBS) | tee build/signoff.log; \
	wait; for config in $(BLOCK_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; true
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	@for config in $(BLOCK_CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# DATASHEET
# Run after `make signoff`, whose run folder the plots read beside the gain
# runs of each drawn MDAC made here with and without its layout.
CORNER_LIST := tt,ss_cold,ss_hot,ff_hot
BLOCKS := $(DRAWN:adc_%=%)

datasheet: venv gds merged
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	for block in $(BLOCKS); do \
	  $(SIGNOFF) sim signoff/$$block.toml $${block}_gain --schematic --corner $(CORNER_LIST) --out build/datasheet/$${block}_schematic -j $(JOBS) || exit 1; \
	  $(SIGNOFF) sim signoff/$$block.toml $${block}_gain --corner $(CORNER_LIST) --out build/datasheet/$${block}_extracted -j $(JOBS) || exit 1; \
	done
	$(PYTHON) doc/plots.py build/signoff/adc build/datasheet
	$(PYTHON) doc/drawn_blocks.py build/datasheet | tee build/datasheet/drawn_blocks.md

# CROSSINGS
# Run by hand before the corners are closed, never in CI.
crossings: venv
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
