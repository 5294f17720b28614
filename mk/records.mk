# RECORDS OUTSIDE CI

RECORDS_CONFIG := crossings/crossings.toml
RECORDS_SIM := signoff sim $(RECORDS_CONFIG) --schematic -j 2
CROSSINGS := ss_cold ss_cold_1v62_rclow tt_cold_1v80_rclow ff_cold_1v98_rclow ff_hot_1v62_rclow \
    ss_hot_1v62_rchigh ff_hot_1v98_rchigh
CROSSINGS_BENCHES := ccii_block capbank_ron bias_block biquad_ac ac ideal
RECORD_BENCHES := ccii_block capbank_ron bias_block
REFERENCE := build/reference/biquad_ideal.spice build/reference/wispbq_ideal.spice
comma := ,
space := $(subst ,, )
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSINGS))
THREE_CORNERS := tt$(comma)ss_cold$(comma)ff_hot

# signoff sim exits 1 for a missed row as well as for a failed bench, so a status of 1 lets the log
# through to bqmeas, which stops on every run that failed or printed nothing. Any other status stops here.
define records_sim
$(or $(3),$(RECORDS_SIM)) $(2) >> $(1) 2>&1; status=$$?; \
    if [ $$status -gt 1 ]; then tail -n 20 $(1); echo "signoff sim exited with $$status" >&2; exit 1; fi
endef

.PHONY: reference ideal crossings hold vcm_sweep vcm_check mismatch_corners conveyor_corners $(RECORD_BENCHES)

blocks: $(RECORD_BENCHES) vcm_check

# IDEAL-CONVEYOR REFERENCE
reference: $(REFERENCE)

# Both copies are made from the IP's netlists, so they cannot drift from them. The counts stop a
# renamed cell from leaving transistor conveyors in the reference.
build/reference/biquad_ideal.spice: spice/biquad.spice
	@mkdir -p $(@D)
	sed -e '1s|.*|* biquad_ideal: spice/biquad.spice with ideal conveyors, made by mk/records.mk|' \
	    -e 's/^\.subckt biquad /.subckt biquad_ideal /' -e '/^[xX]/s/ ccii\b/ ccii_ideal/' $< > $@
	@test "$$(grep -c '^[xX].* ccii\b' $<)" -eq "$$(grep -c '^[xX].* ccii_ideal\b' $@)" \
	    -a "$$(grep -c '^\.subckt biquad_ideal ' $@)" -eq 1 || { rm -f $@; echo "$@: conveyors not all replaced" >&2; exit 1; }

build/reference/wispbq_ideal.spice: spice/wispbq.spice
	@mkdir -p $(@D)
	sed -e '1s|.*|* wispbq_ideal: spice/wispbq.spice with ideal conveyors, made by mk/records.mk|' \
	    -e 's/^\.subckt wispbq /.subckt wispbq_ideal /' -e '/^[xX]/s/ biquad\b/ biquad_ideal/' $< > $@
	@test "$$(grep -c '^[xX].* biquad\b' $<)" -eq "$$(grep -c '^[xX].* biquad_ideal\b' $@)" \
	    -a "$$(grep -c '^\.subckt wispbq_ideal ' $@)" -eq 1 || { rm -f $@; echo "$@: biquads not all replaced" >&2; exit 1; }

# BLOCK BENCHES, at tt unless CORNER is given
CORNER ?= tt

$(RECORD_BENCHES): netlists
	$(RECORDS_SIM) $@ --corner $(CORNER) --samples 0 --out build/bench/$@

ideal: netlists reference
	$(RECORDS_SIM) ideal --corner $(CORNER) --samples 0 --out build/bench/ideal

# CROSSINGS
# Benches run one after the other into one log, and the table is made only once every run has passed.
# The filter benches run on the extracted biquad; the block benches run their cells as schematics.
CROSSINGS_SIM := signoff sim $(RECORDS_CONFIG) -j 2
crossings: netlists layout reference
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSINGS_BENCHES); do \
	    echo "$(CROSSINGS_SIM) $$bench --corner $(CROSSING_LIST) --samples 0"; \
	    $(call records_sim,build/crossings/signoff.log,$$bench --corner $(CROSSING_LIST) --samples 0 --out build/crossings/$$bench,$(CROSSINGS_SIM)); \
	done
	python3 -m bqmeas corners build/crossings/signoff.log $(CROSSINGS_BENCHES:%=--bench %) $(CROSSINGS:%=--corner %) \
	    --title "Shortest bench of each block at ss_cold and the crossings" --run "make crossings" \
	    --note "Each bench was run by \`$(CROSSINGS_SIM) BENCH --corner $(CROSSING_LIST) --samples 0\`. The filter benches (biquad_ac, ac, ideal) run on the extracted biquad, the block benches on the schematics of their cells. ss_cold is ss, -40 C and 1.62 V with high R and C. A crossing is named by process, temperature (cold -40 C, hot 125 C), supply and passives (rclow for low R and C, rchigh for high)." \
	    --out build/crossings/table.md
	@cat build/crossings/table.md
	@# the block benches and the ideal reference hold no rows, and a table without rows is refused
	python3 -m bqmeas pending signoff/pending build/crossings/ac --config crossings --tolerance 0.1

# CAPACITOR BANK HOLD
# The hold alone, and range A of the whole filter after its operating point, at the three corners and
# the crossings, each with IREF 10% low, nominal and 10% high. signoff sim adds the points of the ac
# rows that move temperature and supply, and the filter's table leaves them out.
HOLD_CORNERS := tt ff_hot $(CROSSINGS)
HOLD_LIST := $(subst $(space),$(comma),$(HOLD_CORNERS))
HOLD_RUN := signoff sim $(RECORDS_CONFIG) capbank_hold ac --corner $(HOLD_LIST) --at iref_dc=22.5u$(comma)25u$(comma)27.5u --samples 0 -j 4

hold: netlists layout
	@mkdir -p build/records && rm -f build/records/hold.log
	@echo "$(HOLD_RUN)"
	@$(call records_sim,build/records/hold.log,--out build/records/hold,$(HOLD_RUN))
	python3 -m bqmeas corners build/records/hold.log --bench capbank_hold $(HOLD_CORNERS:%=--corner %) \
	    --figure trip_pct --figure delay_ns --figure static_ua \
	    --title "Start-up hold of the capacitor bank" --run "make hold" \
	    --note "From \`$(HOLD_RUN)\`, the bank's schematic alone with a copy of the conveyor's IBP diode, fed 9.86 uA scaled by IREF/25 uA. The trip is the IBP at which ready crosses VDD/2 on a ramp from zero over 10 ms, in percent of the IBP fed. The delay runs from the start of a 100 ns IBP edge, 1 us after VDD, to the switch gate line falling through VDD/2. The static current is the bank's own from VDD, released in range A." \
	    --out doc/records/hold.md
	awk -F: '$$1 !~ / (temp|vdd)=/' build/records/hold.log > build/records/hold_corners.log
	python3 -m bqmeas corners build/records/hold_corners.log --bench ac $(HOLD_CORNERS:%=--corner %) \
	    --figure fc_a_mhz --figure fc_b_mhz \
	    --title "Range A of the filter after the hold releases" --run "make hold" \
	    --note "From \`$(HOLD_RUN)\`, the ac bench on the extracted biquad with RANGE low for fc_a and high for fc_b. A bank left holding gives fc_a equal to fc_b." \
	    --out doc/records/hold_release.md
	@cat doc/records/hold.md doc/records/hold_release.md

# VCM SOURCE IMPEDANCE
vcm_sweep: netlists
	@mkdir -p build/records && rm -f build/records/vcm_sweep.log
	@echo "$(RECORDS_SIM) vcm_check --corner tt,ss_cold,ff_hot --at rvcm=0,2,5,10,20 --samples 0"
	@$(call records_sim,build/records/vcm_sweep.log,vcm_check --corner $(THREE_CORNERS) --at rvcm=0$(comma)2$(comma)5$(comma)10$(comma)20 --samples 0 --out build/records/vcm_sweep)
	python3 -m bqmeas corners build/records/vcm_sweep.log --bench vcm_check --corner tt --corner ss_cold --corner ff_hot \
	    --figure fc_a_mhz --figure fc_b_mhz --relative-to rvcm=0.0 \
	    --title "Centre frequency against the VCM source impedance" --run "make vcm_sweep" \
	    --note "From \`$(RECORDS_SIM) vcm_check --corner tt,ss_cold,ff_hot --at rvcm=0,2,5,10,20 --samples 0\`, on the schematic. rvcm is the VCM source impedance in Ohm, and 0 Ohm is taken as 1 uOhm." \
	    --out build/records/vcm_sweep.md
	@cat build/records/vcm_sweep.md

vcm_check: vcm_sweep

# MISMATCH AT THE EXTREME CORNERS
mismatch_corners: netlists
	@mkdir -p build/records && rm -f build/records/mismatch_corners.log
	@echo "$(RECORDS_SIM) ac supply --corner ss_cold,ff_hot --samples 30"
	@$(call records_sim,build/records/mismatch_corners.log,ac supply --corner ss_cold$(comma)ff_hot --samples 30 --out build/records/mismatch_corners)
	python3 -m bqmeas spread build/records/mismatch_corners.log --bench ac --bench supply --corner ss_cold --corner ff_hot \
	    --title "Mismatch spread of the ac and supply benches at ss_cold and ff_hot" --run "make mismatch_corners" \
	    --note "From \`$(RECORDS_SIM) ac supply --corner ss_cold,ff_hot --samples 30\`, on the schematic, with signoff's fixed seeds. Each cell gives the value without mismatch, then the least and greatest of the 30 samples and their standard deviation." \
	    --out build/records/mismatch_corners.md
	@cat build/records/mismatch_corners.md

# CONVEYOR AT THE THREE CORNERS
CONVEYOR_FIGURES := rx_filter_ohm lx_filter_nh rx_input_ohm lx_input_nh alpha_filter_fc alpha_filter_5fc \
    alpha_input_fc alpha_input_5fc z_idle_filter_ua z_idle_input_ua

conveyor_corners: netlists
	@mkdir -p build/records && rm -f build/records/conveyor_corners.log
	@echo "$(RECORDS_SIM) ccii_block --corner tt,ss_cold,ff_hot --samples 0"
	@$(call records_sim,build/records/conveyor_corners.log,ccii_block --corner $(THREE_CORNERS) --samples 0 --out build/records/conveyor_corners)
	python3 -m bqmeas corners build/records/conveyor_corners.log --bench ccii_block --corner tt --corner ss_cold --corner ff_hot \
	    $(CONVEYOR_FIGURES:%=--figure %) \
	    --title "Conveyor at the three corners" --run "make conveyor_corners" \
	    --note "From \`$(RECORDS_SIM) ccii_block --corner tt,ss_cold,ff_hot --samples 0\`, on the schematic. R_x and L_x are taken at 53.1 MHz, alpha at 53.1 MHz and 5 fc, and the Z idle current leaves Z into a short to VCM." \
	    --out build/records/conveyor_corners.md
	@cat build/records/conveyor_corners.md

# THD AGAINST THE REFERENCES, VCM 50 mV off at ss_cold and IREF 10% off at tt, on the extracted biquad
THD_REFERENCES := ss_cold_vcm_low ss_cold_vcm_high tt_iref_low tt_iref_high
.PHONY: thd_references
thd_references: netlists layout
	@mkdir -p build/records && rm -f build/records/thd_references.log
	@echo "signoff sim $(RECORDS_CONFIG) thd --corner $(subst $(space),$(comma),$(THD_REFERENCES)) --samples 0"
	@$(call records_sim,build/records/thd_references.log,thd --corner $(subst $(space),$(comma),$(THD_REFERENCES)) --samples 0 --out build/records/thd_references,signoff sim $(RECORDS_CONFIG) -j 2)
	python3 -m bqmeas corners build/records/thd_references.log --bench thd $(THD_REFERENCES:%=--corner %) \
	    --figure thd_a_db --figure thd_b_db \
	    --title "THD with VCM and IREF off their nominal values" --run "make thd_references" \
	    --note "From \`signoff sim $(RECORDS_CONFIG) thd --samples 0\` on the extracted biquad. VCM is moved by 50 mV at ss_cold, and IREF by 10% (22.5 and 27.5 uA) at tt." \
	    --out build/records/thd_references.md
	@cat build/records/thd_references.md

# TEMPERATURE ON THE TRANSISTORS, tt, 1.8 V, nominal passives, extracted biquad
# Each point is a corner of records/temperature.toml; tt itself is the 27 C point.
TEMPERATURE_CONFIG := records/temperature.toml
TEMPERATURE_POINTS := tt_m40=-40 tt_m20=-20 tt_0=0 tt_20=20 tt=27 tt_45=45 tt_65=65 tt_85=85 tt_105=105 tt_125=125
TEMPERATURE_CORNERS := $(subst $(space),$(comma),$(foreach point,$(TEMPERATURE_POINTS),$(firstword $(subst =, ,$(point)))))
TEMPERATURE_RUN := signoff sim $(TEMPERATURE_CONFIG) ac noise --corner $(TEMPERATURE_CORNERS) --samples 0 -j 2
TEMPERATURE_FIGURES := ac.fc_a_mhz ac.fc_b_mhz ac.gain_a_db ac.gain_b_db noise.noise_a_pa noise.noise_b_pa
PLOT := PYTHONPATH=. python3

.PHONY: temperature datasheet_plots datasheet_runs

temperature:
	@rm -f build/records/temperature.log
	@$(MAKE) --no-print-directory build/records/temperature.log
	python3 -m bqmeas.series rows build/records/temperature.log $(TEMPERATURE_FIGURES:%=--figure %) \
	    $(TEMPERATURE_POINTS:%=--row %) --heading "Temperature (C)" --cell biquad --cell bias \
	    --title "Centre frequency, midband gain and input noise at the centre against temperature" \
	    --run "make temperature" \
	    --note "From \`$(TEMPERATURE_RUN)\`, at tt and 1.8 V with typical passives, so the resistors and capacitors follow temperature through their own coefficients alone." \
	    --out doc/records/temperature.md
	$(PLOT) doc/plots/fc_temperature.py build/records/temperature.log doc/figures/fc_temperature.png \
	    --run "make temperature: $(TEMPERATURE_RUN)" $(TEMPERATURE_POINTS:%=--point %)
	@cat doc/records/temperature.md

# DATASHEET RUNS
# A log is renamed into place only when signoff sim ran to its end, so a run cut short is made again. A
# status of 1 (a missed row) still leaves a log, and each plot script stops on any run that failed.
DATASHEET_AC_RUN := signoff sim signoff/wispbq.toml ac --corner $(THREE_CORNERS) --samples 0 -j 2
DATASHEET_TT_RUN := signoff sim signoff/wispbq.toml noise stability function --corner tt --samples 0 -j 2
DATASHEET_LOGS := build/records/datasheet_ac.log build/records/datasheet_tt.log build/records/temperature.log \
    build/records/vcm_sweep.log

build/records/temperature.log: | netlists layout
	@mkdir -p $(@D) && rm -f $@.part
	@echo "$(TEMPERATURE_RUN)"
	@$(call records_sim,$@.part,--out build/records/temperature,$(TEMPERATURE_RUN))
	@mv $@.part $@

build/records/datasheet_ac.log: | netlists layout
	@mkdir -p $(@D) && rm -f $@.part
	@echo "$(DATASHEET_AC_RUN)"
	@$(call records_sim,$@.part,--out build/records/datasheet_ac,$(DATASHEET_AC_RUN))
	@mv $@.part $@

build/records/datasheet_tt.log: | netlists layout
	@mkdir -p $(@D) && rm -f $@.part
	@echo "$(DATASHEET_TT_RUN)"
	@$(call records_sim,$@.part,--out build/records/datasheet_tt,$(DATASHEET_TT_RUN))
	@mv $@.part $@

build/records/vcm_sweep.log:
	$(MAKE) --no-print-directory vcm_sweep

datasheet_runs: $(DATASHEET_LOGS)

# DATASHEET CURVES
# Plots are made from the logs above when they exist; remove a log, or make its record target, for new runs.
datasheet_plots: $(DATASHEET_LOGS)
	$(PLOT) doc/plots/response_corners.py build/records/datasheet_ac.log doc/figures/response_corners.png \
	    --run "$(DATASHEET_AC_RUN)"
	$(PLOT) doc/plots/noise_spectrum.py build/records/datasheet_tt.log doc/figures/noise_tt.png \
	    --run "$(DATASHEET_TT_RUN)"
	$(PLOT) doc/plots/loop_gain.py build/records/datasheet_tt.log doc/figures/loop_gain_tt.png \
	    --run "$(DATASHEET_TT_RUN)"
	$(PLOT) doc/plots/range_change.py build/records/datasheet_tt.log doc/figures/range_change_tt.png \
	    --run "$(DATASHEET_TT_RUN)"
	$(PLOT) doc/plots/fc_vcm.py build/records/vcm_sweep.log doc/figures/fc_vcm.png \
	    --run "make vcm_sweep: $(RECORDS_SIM) vcm_check --corner $(THREE_CORNERS) --at rvcm=0,2,5,10,20 --samples 0"
	$(PLOT) doc/plots/fc_temperature.py build/records/temperature.log doc/figures/fc_temperature.png \
	    --run "make temperature: $(TEMPERATURE_RUN)" $(TEMPERATURE_POINTS:%=--point %)
	@ls -l doc/figures

# THD OVER THE STATED OPERATING CONDITIONS
# Every combination of the extremes of IREF, the OUT load, its return and VCM, at the three corners, on
# the extracted biquad. The load's return is taken from the VCM pin, so vret is its offset from VCM.
CONDITIONS := iref_dc=22.5u$(comma)27.5u rload=1m$(comma)500 vret=-0.1$(comma)0.1 vcm_shift=-0.05$(comma)0.05
CONDITIONS_RUN := signoff sim signoff/wispbq.toml thd --corner $(THREE_CORNERS) --samples 0 $(CONDITIONS:%=--at %) -j 2
CONDITIONS_RECORD ?= doc/records/conditions.md

.PHONY: conditions
conditions: netlists layout
	@mkdir -p build/records && rm -f build/records/conditions.log
	@echo "$(CONDITIONS_RUN)"
	@$(call records_sim,build/records/conditions.log,--out build/records/conditions,$(CONDITIONS_RUN))
	python3 -m bqmeas corners build/records/conditions.log --bench thd --corner tt --corner ss_cold --corner ff_hot \
	    --figure thd_a_db --figure thd_b_db \
	    --title "THD over the stated operating conditions" --run "make conditions" \
	    --note "From \`$(CONDITIONS_RUN)\`, extracted biquad, $$(date +%F). IREF is 22.5 or 27.5 uA, the OUT load 1 mOhm or 500 Ohm returned 100 mV below or above the VCM pin, and VCM 50 mV below or above vdd/2." \
	    --out $(CONDITIONS_RECORD)
	@cat $(CONDITIONS_RECORD)

# DEVICE MARGINS OVER THE THD TONE, range A, on the schematic
SWING_RUN := $(RECORDS_SIM) swing --corner ss_cold$(comma)ff_hot --samples 0
.PHONY: swing_margins
swing_margins: netlists
	@mkdir -p build/records && rm -f build/records/swing_margins.log
	@echo "$(SWING_RUN)"
	@$(call records_sim,build/records/swing_margins.log,--out build/records/swing_margins,$(SWING_RUN))
	python3 -m bqmeas corners build/records/swing_margins.log --bench swing --corner ss_cold --corner ff_hot \
	    --title "Least V_DS - V_DSsat of each conveyor's tail and top stack over a period of the THD tone" \
	    --run "make swing_margins" \
	    --note "From \`$(SWING_RUN)\`, range A, 10 uA peak at the centre, on the schematic biquad (the extracted devices are renumbered). Figures in mV; b1 and b2 are the biquads, in and fil the input and filter conveyors." \
	    --out doc/records/swing_margins.md
	@cat doc/records/swing_margins.md
