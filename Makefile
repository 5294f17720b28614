# wispbq: netlists, tests, block benches and sign-off

.DEFAULT_GOAL := all
include mk/xschem.mk
include mk/records.mk
include mk/layout.mk
include mk/model.mk
include mk/sweeps.mk

SIGNOFF_RUNS := signoff/wispbq.toml signoff/biquad.toml
TT_BENCHES := ac noise thd supply function step stability headroom margins

.PHONY: all test signoff tt plots clean

all: netlists model

test:
	python3 -m pytest -q

# every configuration, whole, as CI runs it
signoff: netlists layout
	@for config in $(SIGNOFF_RUNS); do signoff run $$config || exit 1; done

# the whole filter at tt, one bench after the other, with its table
tt: netlists layout
	@for bench in $(TT_BENCHES); do signoff sim signoff/wispbq.toml $$bench --corner tt || exit 1; done
	@head -n 2 build/signoff/wispbq.sim.ac/spec/table.md > build/tt_table.md
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/wispbq.sim.$$bench/spec/table.md; done >> build/tt_table.md
	@echo; cat build/tt_table.md

# the response plot of the README, from the ac bench at tt
plots: netlists layout
	signoff sim signoff/wispbq.toml ac --corner tt
	PYTHONPATH=. python3 doc/plot_response.py build/signoff/wispbq.sim.ac/spec/ac/tt doc/response_tt.png \
	    "signoff sim signoff/wispbq.toml ac --corner tt, extracted biquad, $$(date +%F)"

clean:
	rm -rf build
