# Tervane: build and check targets. Everything runs from the repository's root.
#   make loop     the main job: the whole transistor loop at the typical corner, with its figures
#   make check    what CI runs: the tests, then the whole sign-off, then the pending list
PY      ?= python3
CONFIG  := signoff/tervane.toml
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: all check test signoff pending loop line pump bias plots clean

all: check

check: test signoff pending

test:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "---- signoff/pending: open items (unmet rows, parts not built) ----"
	@cat signoff/pending

# One bench at one corner, while designing (CORNER=tt|ss_hot|ff_cold).
loop line pump bias:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The README's plots (generated; each PNG names its generator): after `make line` and `make loop` at tt.
plots:
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py

clean:
	rm -rf build
