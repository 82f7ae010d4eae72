# Tervane: build and check targets. Everything runs from the repository's root.
#   make loop     the main job: the whole transistor loop at the typical corner, with its figures
#   make flow     the logic through the stock OpenROAD flow, then its slack at slow and fast
#   make layout   the drawn block tv_pfdcp (PFD and pump) from its Magic script, GDS in build/layout
#   make check    what CI runs: the tests and the model package beside the whole sign-off of
#                 every configuration in signoff/ (tervane.toml, pfdcp.toml), then the pending
#                 list; it fails when any of them fails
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

.PHONY: all venv check test model-package datasheet area signoff pending time-table layout layout-plot loop line pump bias div8 window modes model supply logic pfdcp \
        flow plots sweeps sweep-pump sweep-lock crossings clean

all: check

$(VENV)/.done:
	$(PYBASE) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check $(PIPPKGS)
	$(PY) -c "import numpy, scipy, matplotlib, pytest, cocotb"
	touch $@

venv: $(VENV)/.done

# the tests and the model package run while the sign-off's benches start (about a minute of
# wall time less than one after another); the pending list is printed after all three. The
# sign-off and the flow it runs get none of this make's -j (MAKEFLAGS cleared)
check:
	$(MAKE) --no-print-directory -j3 test model-package signoff
	@$(MAKE) --no-print-directory pending

test: venv
	$(PY) -m pytest -q tests

# The model as a chip team gets it: a fresh environment with nothing but pip's own, the package
# installed from model/ (numpy and scipy from the Python package registry), then its worked
# example run from outside the source tree against the figures of model/README.md. pip builds a
# copy of model/ under build/, so the source tree stays clean.
MVENV := build/venv-model
model-package:
	rm -rf $(MVENV) build/model-pkg
	$(PYBASE) -m venv $(MVENV)
	cp -r model build/model-pkg
	$(MVENV)/bin/python3 -m pip install -q --disable-pip-version-check ./build/model-pkg
	cd build && $(abspath $(MVENV))/bin/python3 -c "import tervane_model as tm; assert 'site-packages' in tm.__file__, tm.__file__; print('tervane_model from', tm.__file__)"
	cd build && $(abspath $(MVENV))/bin/python3 ../model/examples/worked_example.py ../tests/cases/params_example_tt.json

# Every configuration (signoff/tervane.toml: the loop and its blocks, kind models;
# signoff/pfdcp.toml: the drawn PFD and pump, kind analog), side by side, each run whatever the
# other gives; their logs are printed in turn when both have ended; fails when any fails.
# Their ngspice runs share the machine's slots, one a core (SLOTS, in build/slots; the runner
# benches/spice.py takes one for each run, the longest chains of runs first), so signoff may
# start every bench run at once (-j SIGNOFF_JOBS: more than the configuration's runs) and the
# slots stay full without two processes a core; the drawn block's DRC, LVS and extraction take
# its -j (SLOTS) beside them. A bench runs up to BENCH_WORKERS of its own ngspice runs at once
# where the slots allow: while every bench runs the slots bound them all, and in the faults' runs
# at the end, where the model bench runs nearly alone, its runs at the operating point (window,
# charge table, lock window, noise) all go side by side.
SLOTS         ?= $(JOBS)
SIGNOFF_JOBS  ?= 64
BENCH_WORKERS ?= 8
signoff: venv layout
	rm -rf build/slots && mkdir -p build/slots build/signoff
	@fail=""; pids=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  j=$(SIGNOFF_JOBS); [ "$$n" = pfdcp ] && j=$(SLOTS); \
	  MAKEFLAGS= MFLAGS= TERVANE_SLOTS_DIR=$(abspath build/slots) TERVANE_SLOTS=$(SLOTS) TERVANE_WORKERS=$(BENCH_WORKERS) \
	    signoff run $$c -j $$j > build/signoff/$$n.log 2>&1 & pids="$$pids $$!:$$c"; done; \
	for pc in $$pids; do wait $${pc%%:*} || fail="$$fail $${pc#*:}"; done; \
	for c in $(CONFIGS); do echo "---- signoff run $$c ----"; cat build/signoff/$$(basename $$c .toml).log; done; \
	if [ -n "$$fail" ]; then echo "signoff failed:$$fail" >&2; exit 1; fi

# The drawn block: Magic runs layout/tv_pfdcp.tcl in batch (the kit's device generators, the
# kit's Magic setup); it writes build/layout/tv_pfdcp.gds and prints the UP and DN route lengths,
# the block's box and Magic's own DRC count (signoff's drc check judges the block). The
# configurations that simulate or check it read the GDS from there.
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/tv_pfdcp.gds

build/layout/tv_pfdcp.gds: layout/tv_pfdcp.tcl layout/draw.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/tv_pfdcp.tcl > tv_pfdcp.log 2>&1 || { cat tv_pfdcp.log; exit 1; }
	@grep -E '^(route|bbox_um|magic_drc_errors)' build/layout/tv_pfdcp.log
	test -s $@

# The layout's plot for the datasheet (generated; KLayout's Python module in $$PYTHON_EXE).
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/tv_pfdcp.gds doc/img/layout_pfdcp.png

pending:
	@echo "---- signoff/pending: open items (unmet rows, parts not built) ----"
	@cat signoff/pending

# Where the last sign-off's time went (generated): every bench run of build/signoff/tervane and
# build/signoff/pfdcp, by part, CPU and wall time, into TIMES; RUN names that run in it.
TIMES ?= doc/ci-time.md
time-table: venv
	$(PY) scripts/time_table.py build/signoff/tervane build/signoff/pfdcp --out $(TIMES) --run "$(RUN)"

# One bench at one corner, while designing (CORNER=tt|ss_hot|ff_cold). The benches that simulate
# the drawn PFD and pump (tv_pfdcp among their cells: loop, model, supply) make its layout first,
# as the drawn block's own bench does.
loop line pump bias div8 window modes model supply logic: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)
loop model supply: layout

# The drawn PFD and pump's own bench (its null), on its configuration (signoff/pfdcp.toml).
pfdcp: venv layout
	signoff sim signoff/pfdcp.toml pfdcp --corner $(CORNER)

# The logic's flow and its timing (no corners: it times its own slow and fast Liberty views),
# through signoff like the other benches; flow/run.sh alone runs the flow into build/flow.
flow: venv
	signoff sim $(CONFIG) flow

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

# The datasheet (generated): doc/datasheet.in.md with the rows' figures of a sign-off run's
# values.csv (default: the last `make signoff` here); RUN names that run in the datasheet.
VALUES ?= build/signoff/tervane/spec/values.csv
RUN    ?= the sign-off run in build/signoff/tervane
datasheet: venv
	$(PY) scripts/gen_datasheet.py $(VALUES) "$(RUN)"

# The analog blocks' area (generated, doc/area.md): the drawn PFD and pump's box, the others
# estimated from their schematics' device footprints scaled by it (scripts/area_estimate.py).
area: layout
	$(PY) scripts/area_estimate.py --layout-log build/layout/tv_pfdcp.log --out doc/area.md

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
