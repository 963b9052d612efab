SHELL := /bin/bash
ROOT := $(CURDIR)
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

# KIT
# Only a PDK given on the command line is held against the kit. The machine's environment may name
# another kit for other tools, so an environment value is reported and replaced.
KIT := ihp-sg13g2
ifeq ($(origin PDK),command line)
ifneq ($(PDK),$(KIT))
$(error PDK = $(PDK) is not supported; madfeed draws only for $(KIT) (leave PDK out or give PDK=$(KIT)))
endif
else ifneq ($(filter-out $(KIT),$(PDK)),)
$(info make: the environment's PDK = $(PDK) is not used; madfeed builds for $(KIT))
endif
override PDK := $(KIT)
export PDK
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_HOME := $(ROOT)/build/home/klayout
export HOME := $(ROOT)/build/home
export OMP_NUM_THREADS := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard madfeed/*.py madfeed/*/*.py)

.PHONY: all setup tools build lna test rules turns-check ring-check signoff pending study trade datasheet param-tables digest clean

all: build

# SET-UP

tools:
	@bash scripts/check_tools.sh

$(VENV)/.done: requirements.txt
	@command -v patch >/dev/null && command -v pdftotext >/dev/null || \
	  (apt-get update -qq && apt-get install -y -qq patch poppler-utils >/dev/null)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# A path file lets the project's Python import madfeed from any folder. A virtualenv linked in from
# another checkout keeps that checkout's path file, so it is left alone here.
$(VENV)/.path: $(VENV)/.done
	@if [ -L $(VENV) ]; then \
	  echo "setup: $(VENV) is a link to $$(readlink -f $(VENV)); madfeed.pth is not written, so import madfeed from $(ROOT)"; \
	else \
	  $(PY) -c 'import site, sys; open(site.getsitepackages()[0] + "/madfeed.pth", "w").write(sys.argv[1] + "\n")' $(ROOT) && \
	  touch $@; \
	fi

# klayout-pex needs Python 3.12, so it lives in a virtualenv of its own
KPEX_VENV := $(ROOT)/.venv-kpex
KPEX_PYTHON ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))

$(KPEX_VENV)/.done: requirements-kpex.txt
	@test -n "$(KPEX_PYTHON)" || { echo "setup: no Python 3.12 for klayout-pex"; exit 1; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt
	touch $@

setup: tools $(VENV)/.done $(VENV)/.path $(KPEX_VENV)/.done
	@mkdir -p $(HOME) $(KLAYOUT_HOME)

# BUILD

build/cells/primitives.areas.csv: designs/primitives.toml $(SOURCES) | setup
	klayout -zz -r madfeed/build.py -rd sizing=designs/primitives.toml -rd out=build

# spirals are beyond Magic, so their cells get the project's own extracted netlist
build/extracted/.done: build/cells/primitives.areas.csv models/inductor.lib
	$(PY) -m madfeed.extract --all --build build
	touch $@

# LNA SCHEMATIC AND BENCHES
# The sheets and testbenches are committed; a newer sizing file or generator writes them again,
# and tests/test_lna_schematic.py and tests/test_lna_benches.py hold them to their generators.
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
# The buffer sub-block is the one designs/lna.toml names, and make_lna.py refuses any other value.
LNA_BUFFER := $(shell python3 -c 'import sys, tomllib; print(tomllib.load(open(sys.argv[1], "rb")).get("buffer", ""))' designs/lna.toml 2>/dev/null)
LNA_SHEETS := xschem/lna/lna.sch xschem/lna/buffer_$(LNA_BUFFER).sch
LNA_SMALL_SIGNAL := xschem/lna/tb_op.sch xschem/lna/tb_sp.sch xschem/lna/tb_noise.sch xschem/lna/tb_op_inner.sch
LNA_STABILITY := xschem/lna/tb_stability.sch xschem/lna/tb_startup.sch
LNA_IP3 := xschem/lna/tb_ip3.sch
LNA_TESTBENCHES := $(LNA_SMALL_SIGNAL) $(LNA_STABILITY) $(LNA_IP3)
LNA_BENCHES := $(patsubst xschem/lna/%.sch,build/lna/benches/%.spice,$(LNA_TESTBENCHES))

$(LNA_SHEETS) &: designs/lna.toml xschem/lna/make_lna.py xschem/sheet.py
	$(PY) xschem/lna/make_lna.py

$(LNA_SMALL_SIGNAL) &: xschem/lna/make_benches.py xschem/sheet.py designs/lna.toml
	$(PY) xschem/lna/make_benches.py

$(LNA_STABILITY) &: xschem/lna/make_stability.py xschem/sheet.py benches/lna/ringing.py
	$(PY) xschem/lna/make_stability.py

# the tones, powers and window of the deck come from the post script
$(LNA_IP3): xschem/lna/make_ip3.py xschem/lna/make_benches.py xschem/sheet.py benches/lna/ip3.py
	$(PY) xschem/lna/make_ip3.py

build/lna/lna.spice: $(LNA_SHEETS) $(wildcard xschem/lna/*.sym xschem/symbols/*.sym) xschem/xschemrc | setup
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) $<
	@grep -q '^.subckt lna IN OUT VDD VSS$$' $@ || { echo "$@: xschem wrote no lna subcircuit"; rm -f $@; exit 1; }
	@grep -q '^.subckt buffer_$(LNA_BUFFER) IN OUT VDD VSS$$' $@ || \
	  { echo "$@: xschem wrote no buffer_$(LNA_BUFFER) subcircuit"; rm -f $@; exit 1; }

# xschem copies the block into each bench netlist, so a change of the block netlists the benches again
build/lna/benches/%.spice: xschem/lna/%.sch build/lna/lna.spice | setup
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^X1 in out vdd 0 lna$$' $@ || { echo "$@: xschem wrote no X1 line for the lna"; rm -f $@; exit 1; }

lna: build/lna/lna.spice $(LNA_BENCHES)

build: setup build/cells/primitives.areas.csv build/extracted/.done lna

# TEST AND SIGN-OFF

test: build
	$(PY) -m pytest -q tests
	@$(MAKE) --no-print-directory rules turns-check ring-check
	@$(MAKE) --no-print-directory signoff

rules: build
	$(PY) -m madfeed.checks.rules build/gds/*.gds

turns-check: build
	$(PY) -m madfeed.checks.turns --build build

ring-check: build
	$(PY) -m madfeed.checks.ring build/cells/*.pins.json

signoff: build
	@bash scripts/signoff_all.sh $(JOBS) $(CONFIGS)

pending:
	@cat signoff/pending

study: setup lna
	$(PY) study/equations/run.py --out build/study/equations
	$(PY) study/inductor/fit.py --out build/study/inductor
	$(PY) study/inductor/skin.py build/gds/ind_0n5.gds
	$(PY) study/lna/area.py
	$(PY) study/lna/gain_budget.py
	$(PY) study/lna/noise_budget.py
	$(PY) study/lna/ip3_model.py

# NF against IIP3 over the sizing levers: about 5 min per variant with the three corners at once
trade: setup lna
	$(PY) study/lna/trade.py

# DATASHEET

# the corner and value tables read the last run of signoff/primitives.toml, which this does not start
datasheet: build
	$(PY) scripts/datasheet.py corners signoff/primitives.toml doc/primitives_corners.rst
	$(PY) scripts/datasheet.py areas doc/primitives_areas.rst
	$(PY) scripts/datasheet.py spirals doc/primitives_spirals.rst
	$(PY) scripts/datasheet.py passives signoff/primitives.toml doc/primitives_passives.rst

# PARAMETER TABLES
param-tables:
	$(PY) scripts/param_tables.py doc/primitives_params.rst

# GEOMETRY DIGEST
# tests/test_digest.py holds the build to these views, so a change of geometry shows in review
digest: build/cells/primitives.areas.csv
	$(PY) -m madfeed.digest --sizing designs/primitives.toml --gds build/gds --out tests/cases/digest

clean:
	rm -rf build

# RANGE SWEEP
# The range corners of every primitive, signed off whole by signoff/sweep.toml with the other
# configurations. A random draw is a score for review, not a gate, and CI never runs it:
# make random SEED=1 COUNT=20 draws, builds and runs each of the draw's configurations.
SWEEP := build/sweep
RANDOM := build/random
SEED ?= 1
COUNT ?= 20

.PHONY: sweep random

$(SWEEP)/cells/sweep.areas.csv: tests/cases/sweep/sweep.toml $(SOURCES) | setup
	klayout -zz -r madfeed/build.py -rd sizing=tests/cases/sweep/sweep.toml -rd out=$(SWEEP)

$(SWEEP)/extracted/.done: $(SWEEP)/cells/sweep.areas.csv models/inductor.lib
	$(PY) -m madfeed.extract --all --build $(SWEEP)
	touch $@

sweep: $(SWEEP)/extracted/.done

build: sweep

# signoff's lvs takes no guard ring, so the draw's rings go through the kit's deck alone
random: setup
	$(PY) scripts/random_sizing.py --seed $(SEED) --count $(COUNT) --out $(RANDOM)
	klayout -zz -r madfeed/build.py -rd sizing=$(RANDOM)/sizing.toml -rd out=$(RANDOM)
	$(PY) -m madfeed.extract --all --build $(RANDOM)
	@status=0; \
	$(PY) scripts/random_sizing.py --pins $(RANDOM) || status=1; \
	for gds in $(RANDOM)/gds/rnd_guard_ring_*.gds; do \
	  $(PY) -m madfeed.checks.drc $$gds $(RANDOM)/drc/$$(basename $$gds .gds) || status=1; \
	done; \
	for config in $(RANDOM)/random_*.toml; do \
	  signoff run -j $(JOBS) $$config --only drc,lvs,pex || status=1; \
	done; \
	exit $$status
