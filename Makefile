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
SWEEP_JOBS ?= 2
PIPPKGS := numpy scipy matplotlib pytest cocotb

.PHONY: all venv check test signoff pending loop line pump bias div8 window modes model logic plots \
        sweeps sweep-pump sweep-lock clean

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

# The README's plots (generated; each PNG names its generator): after `make line` and `make loop` at tt.
plots: venv
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py

# The sweeps (outside CI; each writes its report in doc/sweeps/, generated, whatever it shows):
#   sweep-pump  the pump bench's mismatch over 300 fixed seeds at tt (signoff sim --samples 300),
#               report doc/sweeps/pump_seeds.md and histogram doc/img/pump_seeds_tt.png
#   sweep-lock  the model's lock time from power-up (the RTL around the model) at every reference
#               from 50 to 100 MHz in 5 MHz steps, on each corner's measured parameters in
#               tests/cases/, report doc/sweeps/lock_time.md
# SWEEP_JOBS processes at a time (ngspice runs, or cold starts).
sweeps: sweep-pump sweep-lock

sweep-pump: venv
	$(PY) scripts/sweep_pump.py run --jobs $(SWEEP_JOBS) --samples 300
	$(PY) scripts/sweep_pump.py report

sweep-lock: venv
	$(PY) scripts/sweep_lock.py --jobs $(SWEEP_JOBS)

clean:
	rm -rf build
