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

.PHONY: all venvs schematics layout views update-views signoff test clean

all: views signoff

# Environments
venvs: .venv/done .venv-hdl/done

.venv/done:
	$(PYTHON_EXE) -m venv --system-site-packages .venv
	.venv/bin/pip install --quiet pytest==8.3.4
	$(PYTHON) -c "import klayout.db, numpy, pytest"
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
CHARACTERISED := tsel_pbuf tsel_nbuf ec_sdfrq_dr ec_cdfrq
EXTRACTED := $(foreach cell,$(CHARACTERISED),build/extracted/$(cell).spice)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	signoff extract signoff/ecotone.toml $*

build/lib/done: $(EXTRACTED) ecotone/liberty.py $(wildcard ecotone/characterise/*.py) signoff/ecotone.toml signoff/ecotone.limits.toml | .venv/done
	$(PYTHON) -m ecotone.characterise
	touch $@

characterise: build/lib/done
	cp build/lib/*.lib lib/
	$(PYTHON) -m ecotone.verilog

update-views: views
	cp build/lef/*.lef lef/

# Sign-off and tests
signoff: views
	signoff run signoff/ecotone.toml

test: views .venv-hdl/done
	time $(PYTHON) -m pytest -q tests
	time signoff run signoff/ecotone.toml
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
