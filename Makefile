# Tervane: build and check targets. Everything runs from the repository's root.
#   make loop     the main job: the whole transistor loop at the typical corner, with its figures
#   make check    what CI runs: the tests, then the whole sign-off of every configuration in
#                 signoff/, then the pending list
# Every Python target first makes the project's own environment (build/venv: numpy, scipy,
# matplotlib, pytest, cocotb from the Python package registry) and puts it first on PATH, so the
# benches that signoff starts as 'python3 -m benches.NAME' find their packages on any machine.
PYBASE  ?= $(shell command -v python3.11 || command -v python3)
VENV    := build/venv
PY      := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG  := signoff/tervane.toml
# every configuration in signoff/ (the locked limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
JOBS    ?= $(shell nproc)
PIPPKGS := numpy scipy matplotlib pytest cocotb

.PHONY: all venv check test signoff pending loop line pump bias div8 window modes model logic plots crossings clean

all: check

$(VENV)/.done:
	$(PYBASE) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check $(PIPPKGS)
	$(PY) -c "import numpy, scipy, matplotlib, pytest, cocotb"
	touch $@

venv: $(VENV)/.done

check: test signoff pending

test: venv
	$(PY) -m pytest -q tests

signoff: venv
	@set -e; for c in $(CONFIGS); do echo "---- signoff run $$c ----"; signoff run $$c -j $(JOBS); done

pending:
	@echo "---- signoff/pending: open items (unmet rows, parts not built) ----"
	@cat signoff/pending

# One bench at one corner, while designing (CORNER=tt|ss_hot|ff_cold).
loop line pump bias div8 window modes model logic: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The crossings outside CI (specification, "The check", last paragraph): each block's shortest
# bench (bias, pump, line, window, div8, modes) at slow-cold, fast-hot at low supply and the two
# passive crossings, one bench at a time with 2 ngspice processes (about 20-25 minutes a
# crossing); writes doc/crossings.md, failures too, and exits non-zero on a miss or a failure.
crossings: venv
	$(PY) scripts/crossings.py

# The README's plots (generated; each PNG names its generator): after `make line` and `make loop` at tt.
plots: venv
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py

clean:
	rm -rf build
