# Madfeed: build every layout and netlist into build/, then test and sign off.

SHELL := /bin/bash
ROOT := $(CURDIR)
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_HOME := $(ROOT)/build/home/klayout
export HOME := $(ROOT)/build/home
export OMP_NUM_THREADS := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard madfeed/*.py madfeed/blocks/*.py)

.PHONY: all setup tools build test rules signoff pending study clean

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

setup: tools $(VENV)/.done
	@mkdir -p $(HOME) $(KLAYOUT_HOME)

# BUILD

build/cells/primitives.areas.csv: designs/primitives.toml $(SOURCES) | setup
	klayout -zz -r madfeed/build.py -rd sizing=designs/primitives.toml -rd out=build

build: setup build/cells/primitives.areas.csv

# TEST AND SIGN-OFF

test: build
	$(PY) -m pytest -q tests
	@$(MAKE) --no-print-directory rules
	@$(MAKE) --no-print-directory signoff

rules: build
	$(PY) -m madfeed.rules build/gds/*.gds

signoff: build
	@bash scripts/signoff_all.sh $(JOBS) $(CONFIGS)

pending:
	@cat signoff/pending

study: setup
	$(PY) study/equations/run.py --out build/study/equations

clean:
	rm -rf build
