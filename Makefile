# wispbq: netlists, tests, block benches and sign-off

.DEFAULT_GOAL := all
include mk/xschem.mk
include mk/records.mk
include mk/layout.mk

SIGNOFF_RUNS := signoff/wispbq.toml signoff/biquad.toml
TT_BENCHES := ac noise thd supply function stability headroom
BLOCK_BENCHES := ccii_block capbank_ron vcm_check

.PHONY: all test signoff tt blocks plots clean $(BLOCK_BENCHES)

all: netlists

test:
	python3 -m pytest -q

# every configuration, whole, as CI runs it
signoff: netlists
	@for config in $(SIGNOFF_RUNS); do signoff run $$config || exit 1; done

# the whole filter at tt, one bench after the other, with its table
tt: netlists
	@for bench in $(TT_BENCHES); do signoff sim signoff/wispbq.toml $$bench --corner tt || exit 1; done
	@head -n 2 build/signoff/wispbq.sim.ac/spec/table.md > build/tt_table.md
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/wispbq.sim.$$bench/spec/table.md; done >> build/tt_table.md
	@echo; cat build/tt_table.md

# block benches outside CI, one run folder each
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): netlists
	@rm -rf build/bench/$@ && mkdir -p build/bench/$@
	cd build/bench/$@ && ngspice -b ../../../benches/$@.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@sh benches/$@.post build/bench/$@ | tee build/bench/$@/result.txt

# the response plot of the README, from the ac bench at tt
plots: netlists
	signoff sim signoff/wispbq.toml ac --corner tt
	PYTHONPATH=. python3 doc/plot_response.py build/signoff/wispbq.sim.ac/spec/ac/tt doc/response_tt.png \
	    "signoff sim signoff/wispbq.toml ac --corner tt, schematic, $$(date +%F)"

clean:
	rm -rf build
