# wispbq: netlists, tests, block benches and sign-off

.DEFAULT_GOAL := all

# The layout rules read PDK_ROOT as they are included, so its default comes first.
export PDK_ROOT ?= /opt/pdk

include mk/xschem.mk
include mk/records.mk
include mk/layout.mk
include mk/model.mk
include mk/sweeps.mk

SIGNOFF_RUNS := signoff/wispbq.toml signoff/biquad.toml

# ngspice runs at once in make tt
JOBS ?= 2

# PYTHON ENVIRONMENT
# Every recipe, and the post scripts that signoff starts from them, finds the project's own Python
# first, because a managed system Python refuses the packages.
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON_PACKAGES := numpy scipy pytest

.PHONY: all setup test signoff tt plots clean distclean

all: netlists model

setup: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q $(PYTHON_PACKAGES)
	@touch $@

test: setup
	python3 -m pytest -q

# every configuration, whole, as CI runs it
signoff: netlists layout
	@for config in $(SIGNOFF_RUNS); do signoff run $$config || exit 1; done

# the rows of the whole filter that belong to tt, one bench after the other without mismatch, with their table
# signoff sim exits 1 for a missed row, which the table shows; any other failure stops here. A bench with
# rows at another corner's operating conditions also runs those points at tt, and the table leaves them out.
tt: setup netlists layout model
	@rm -rf build/tt && mkdir -p build/tt
	@benches=$$(python3 -m bqmeas rows signoff/wispbq.toml --corner tt) || exit 1; \
	runs=""; \
	for bench in $$benches; do \
	    echo "$$(date +%T) $$bench: started"; \
	    signoff sim signoff/wispbq.toml $$bench --corner tt --samples 0 -j $(JOBS) --out build/tt/$$bench \
	        > build/tt/$$bench.log 2>&1; \
	    status=$$?; echo "$$(date +%T) $$bench: ended, exit $$status"; \
	    if [ $$status -gt 1 ]; then tail -n 20 build/tt/$$bench.log; exit 1; fi; \
	    runs="$$runs --run build/tt/$$bench build/tt/$$bench.log"; \
	done; \
	python3 -m bqmeas join --config signoff/wispbq.toml --corner tt $$runs --drawn biquad --out build/tt/table.md
	@echo; cat build/tt/table.md

# the response plot of the README, from the ac bench at tt
plots: netlists layout
	signoff sim signoff/wispbq.toml ac --corner tt
	PYTHONPATH=. python3 doc/plot_response.py build/signoff/wispbq.sim.ac/spec/ac/tt doc/response_tt.png \
	    "signoff sim signoff/wispbq.toml ac --corner tt, extracted biquad, $$(date +%F)"

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
