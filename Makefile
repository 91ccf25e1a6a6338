# ecotone-phase: cell library for IHP SG13G2

SHELL := /bin/bash
export TIMEFORMAT := %R s wall, %U s user, %S s system
export PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := .venv/bin/python
HDL_PYTHON := .venv-hdl/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

STICKS := $(wildcard cells/*/*.stick)
SCHEMATICS := $(wildcard cells/*/*_schematic.py)
GDS := $(foreach stick,$(STICKS),build/gds/$(basename $(notdir $(stick))).gds)

.PHONY: all venvs schematics layout views update-views signoff test clean platform block

all: views block signoff

# Environments
venvs: .venv/done .venv-hdl/done

.venv/done:
	$(PYTHON_EXE) -m venv --system-site-packages .venv
	.venv/bin/pip install --quiet pytest==8.3.4 matplotlib==3.11.2
	$(PYTHON) -c "import klayout.db, klayout.lay, numpy, pytest, matplotlib"
	touch $@

.venv-hdl/done:
	python3 -m venv .venv-hdl
	.venv-hdl/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# Schematics: cells/CELL/CELL.spice is generated and committed
SPICE := $(SCHEMATICS:_schematic.py=.spice)

schematics: $(SPICE)

cells/%.spice: cells/%_schematic.py ecotone/schematic.py | .venv-hdl/done
	$(HDL_PYTHON) $< $@

# Layout and views
layout: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.stick rules/sg13g2.toml ecotone/layout.py ecotone/sticks.py ecotone/template.py ecotone/rules.py | .venv/done
	$(PYTHON) -m ecotone.layout $<

views: build/lef/done build/lib/done

build/lef/done: $(GDS) ecotone/lef.py $(wildcard cells/*/*.spice) | .venv/done
	$(PYTHON) -m ecotone.lef
	touch $@

# Characterisation: lib/*.lib and the characterised cells' Verilog are generated and committed
.PHONY: characterise
CHARACTERISED := tsel_pbuf tsel_nbuf tsel_pao21 tsel_nxor2 ec_sdfrq_dr ec_cdfrq ec_edfsq ec_inv_2 ec_buf_4 ec_tiehl
EXTRACTED := $(foreach cell,$(CHARACTERISED),build/extracted/$(cell).spice)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	signoff extract signoff/ecotone.toml $*

build/lib/done: $(EXTRACTED) ecotone/liberty.py $(wildcard ecotone/characterise/*.py) signoff/ecotone.toml signoff/ecotone.limits.toml | .venv/done
	$(PYTHON) -m ecotone.characterise
	touch $@

characterise: build/lib/done
	cp build/lib/*.lib lib/
	$(PYTHON) -m ecotone.verilog

update-views: build/lef/done
	cp build/lef/*.lef lef/

# Block: the pipe placed and routed by OpenROAD-flow-scripts on a platform
# assembled in build/platform from the kit's and block/platform
export FLOW_HOME ?= /opt/orfs/flow
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_FILES := lef/sg13g2_tech.lef setRC.tcl fastroute.tcl sg13g2.lyt sg13g2.lyp sg13g2.map IHP_rcx_patterns.rules
NUM_CORES ?= $(shell nproc)
BLOCK_RESULTS := build/block/orfs/results/ihp-sg13g2/pipe/base

platform: build/platform/done

build/platform/done: $(wildcard block/platform/*)
	rm -rf build/platform
	mkdir -p build/platform
	cd $(KIT_PLATFORM) && cp --parents $(KIT_FILES) $(CURDIR)/build/platform/
	cp block/platform/* build/platform/
	touch $@

block: build/block/pipe/6_final.odb

build/block/pipe/6_final.odb: build/platform/done $(GDS) $(wildcard lef/*.lef lib/*.lib block/pipe/*)
	rm -rf build/block
	mkdir -p build/block/pipe
	cd build/block && time env -u MAKEFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/pipe/config.mk WORK_HOME=$(CURDIR)/build/block/orfs \
	    ECOTONE_ROOT=$(CURDIR) NUM_CORES=$(NUM_CORES) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v build/block/pipe/

# Datasheets: doc/datasheets/*.rst are generated from the views and the last sign-off report, and committed.
# The pictures stay in build/datasheets.
.PHONY: datasheets check-datasheets update-datasheets
TSEL_EXTRACTED := $(foreach cell,tsel_pbuf tsel_nbuf tsel_pao21 tsel_nxor2,build/extracted/$(cell).spice)

datasheets: $(GDS) $(TSEL_EXTRACTED) | .venv/done
	rm -rf build/datasheets/rst
	$(PYTHON) -m ecotone.datasheet --out build/datasheets/rst --pictures build/datasheets

check-datasheets: datasheets
	@diff -r -q build/datasheets/rst doc/datasheets || { echo "doc/datasheets differs from a fresh build (make update-datasheets)"; exit 1; }
	@echo "doc/datasheets matches a fresh build"

update-datasheets: datasheets
	mkdir -p doc/datasheets
	rm -f doc/datasheets/*.rst
	cp build/datasheets/rst/*.rst doc/datasheets/

# Sign-off and tests
signoff: views block
	signoff run signoff/ecotone.toml

# The datasheets quote the report of this run, so they are compared after it
test: views block .venv-hdl/done
	time $(PYTHON) -m pytest -q tests
	time signoff run signoff/ecotone.toml
	time $(MAKE) --no-print-directory check-datasheets
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
