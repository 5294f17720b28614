# LONG SWEEPS ON THE MODEL
SWEEP_CORNER ?= tt

.PHONY: sweeps
sweeps: netlists layout model
	@mkdir -p doc/records
	bash benches/sweeps/run.sh $(SWEEP_CORNER) doc/records/model_sweeps_$(SWEEP_CORNER).md

# plots of the last sweep, outside CI (matplotlib)
.PHONY: sweeps_plots
sweeps_plots:
	$(PLOT) doc/plots/model_sweeps.py build/sweeps/$(SWEEP_CORNER) doc/figures --run "make sweeps SWEEP_CORNER=$(SWEEP_CORNER)"
