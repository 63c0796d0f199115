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
MDAC1_CONFIG := signoff/mdac1.toml
JOBS ?= $(shell nproc)
# the MDAC's configuration runs beside the converter's on a quarter of the cores
MDAC1_JOBS := $(shell echo $$(( $(JOBS) / 4 > 0 ? $(JOBS) / 4 : 1 )))
ADC_JOBS := $(shell echo $$(( $(JOBS) - $(MDAC1_JOBS) > 0 ? $(JOBS) - $(MDAC1_JOBS) : 1 )))
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all venv rtl gds picture gmid run test check signoff pending crossings datasheet clean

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
DRAWN = adc_mdac1 adc_mdac3

build/gds/%.gds: layout/%.py layout/kit.py | $(VENV)/ready
	$(PYTHON) layout/$*.py $@

gds: $(DRAWN:%=build/gds/%.gds)

# the datasheet's pictures of the layouts, committed with their generator
picture: gds
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/gds/$$block.gds doc/$${block}_layout.png; done

# GM/ID TABLES
gmid: venv
	@mkdir -p build/gmid
	cd build/gmid && ngspice -b ../../gmid/sweep.sp > sweep.log
	$(PYTHON) gmid/tables.py build/gmid

# CONVERTER AT TYPICAL
run: venv rtl gds
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt
	@$(PYTHON) -m adcmeas.show build/signoff/adc.sim.ramp/spec/ramp/tt/samples.txt

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

# The verdict is read after the open items are printed, so that CI always
# shows them. Only SIGNOFF PASS is signed off; OPEN means every miss is listed.
# The two configurations run side by side and share the cores.
signoff: venv rtl gds
	@mkdir -p build
	$(SIGNOFF) run $(MDAC1_CONFIG) -j $(MDAC1_JOBS) > build/signoff-mdac1.log 2>&1 & \
	$(SIGNOFF) run $(CONFIG) -j $(ADC_JOBS) | tee build/signoff.log; \
	wait; cat build/signoff-mdac1.log; true
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	@tail -n 1 build/signoff-mdac1.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# DATASHEET
# Run after `make signoff`, whose run folder the plots read beside the
# stage-1 gain runs made here with and without the layout.
CORNER_LIST := tt,ss_cold,ss_hot,ff_hot

datasheet: venv gds
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(MDAC1_CONFIG) mdac1_gain --schematic --corner $(CORNER_LIST) --out build/datasheet/mdac1_schematic -j $(JOBS)
	$(SIGNOFF) sim $(MDAC1_CONFIG) mdac1_gain --corner $(CORNER_LIST) --out build/datasheet/mdac1_extracted -j $(JOBS)
	$(PYTHON) doc/plots.py build/signoff/adc build/datasheet

# CROSSINGS
# Run by hand before the corners are closed, never in CI.
crossings: venv
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
