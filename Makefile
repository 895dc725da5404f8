# steadydelaycells: `make` installs what is missing and builds the library into build/; `make test` runs the suite.
PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
JOBS ?= $(shell nproc)
CELL ?=

.PHONY: all library check test clean venv block

all: library

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

venv: $(STAMP)

# Every cell: layout, checks, views and reports (progress one line per cell and step, then a table).
library: $(STAMP)
	$(PY) -m steadydelaycells.flow build --jobs $(JOBS) $(CELL)

# Checks only, for one cell (make check CELL=cd_and2_1) or all.
check: $(STAMP)
	$(PY) -m steadydelaycells.flow check --jobs $(JOBS) $(CELL)

# The block (issue 6): CD adders and every cell, routed on sky130hs and checked, beside a static baseline.
block: $(STAMP)
	$(PY) -m steadydelaycells.block --jobs 2

test: $(STAMP)
	$(PY) -m pytest tests

clean:
	rm -rf build
