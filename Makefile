# steadydelaycells: `make` installs what is missing and builds the library into build/; `make test` runs the suite.
# Nothing but `make views` writes the committed tree: every view and report is regenerated into build/views/.
PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
JOBS ?= $(shell nproc)
CELL ?=
# byte code goes to build/ too, not beside the sources
export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache

UNMET ?= UNMET.md
# the rows of its table (header and separator lines not counted)
UNMET_ROWS = grep '^|' $(UNMET) | tail -n +3 | grep -c '^|' || true

.PHONY: all library check test clean venv block views release release-check unmet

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

# The block: CD adders and every cell, routed on sky130hs and checked, beside a static baseline (its spec: block/spec.mk).
block: $(STAMP)
	$(PY) -m steadydelaycells.block --jobs 2

test: $(STAMP)
	$(PY) -m pytest tests

# Copy the build's regenerated views and reports (build/views/) over the committed files, to review and commit.
views: $(STAMP)
	$(PY) -m steadydelaycells.views.refresh

# No release is cut while UNMET.md holds a row, nor from a tree with uncommitted changes.
release-check:
	@n=$$($(UNMET_ROWS)); \
	if [ "$$n" -gt 0 ]; then echo "error: $(UNMET) holds $$n rows (unmet figures, parts not built): no release is cut while it holds a row"; exit 1; fi; \
	echo "$(UNMET) holds no row"

# The list with its count, header and rows (.ci/run prints it last). No reader in a pipe stops early
# (head did: grep died of SIGPIPE and .ci/run, under pipefail, exited 141 after the header).
unmet:
	@echo "unmet figures and parts not built ($(UNMET)): $$($(UNMET_ROWS)) rows"; \
	grep '^|' $(UNMET) | sed 2d

release: release-check
	@test -z "$$(git status --porcelain)" || { echo "error: the tree has uncommitted changes: commit them before a release"; exit 1; }
	git tag -a v$$(sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml) -m "steadydelaycells release"

clean:
	rm -rf build
