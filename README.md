# wispbq

wispbq is a fourth-order current-mode band-pass channel filter for SKY130 at 1.8 V. It filters the pilot
tone and the management channel of an optical-link receiver. Two identical biquads are cascaded, each built
from two class-A second-generation current conveyors (CCII) that use the gm-ratio noise technique: the input
pair runs at a higher gm than its active load, and the Z mirror is 9/4 of the X mirror, so each conveyor has a
current gain of 2.25 ahead of the filter's resistors. The RANGE pin selects range A (about 53 MHz) or range B
(about 26.5 MHz).

The leaf cells are xschem schematics. One biquad is drawn in Magic (a Tcl script, `make layout`), and both
biquads of the filter are simulated from its extracted netlist. The bias mirror stays a schematic. A
Verilog-A model of the conveyor, compiled by OpenVAF, is fitted at each corner to the drawn conveyors and
runs the long sweeps. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
             biquad 1                                   biquad 2
 IN ──┬──► X[ccii in]Z ──► A ──► Y[ccii filter]X ─ R2 ─ B ──┬──► X[ccii in]Z ─► ... ─► Z ──► OUT
      │    Y=VCM           │                  Z ────────────┘          (same as biquad 1)
      RD                   R1 to VCM, C1 (+C1B)               R2 to C2 (+C2B)
      CD to VSS            C1, C1B, C2, C2B in capbank, C1B and C2B switched at their bottom plates by RANGE

 bias: IREF 25 uA ──► cascode nfet mirror ──► IBP and IBX of each of the four conveyors
 VCM: from the system, 2 x 10 pF of decoupling at the R1 returns
 RD = 1 kOhm and CD = 5 pF damp each input conveyor's X; K1, K2 hold C1B and C2B at VSS in range A
 both switches stay closed until IBP1 carries bias, so C1B and C2B sit at VSS through start-up
```

| Pin | Use |
|---|---|
| IN | signal current in, at about VCM; source of at least 20 kOhm and at most 0.2 pF |
| OUT | signal current out, into at most 500 Ohm returned within 100 mV of VCM |
| VCM | vdd/2 +-50 mV, from a source of at most 10 Ohm |
| RANGE | 1.8 V CMOS, low for range A, high for range B; the first change to B must come 2 us or more after the later of VDD and IREF |
| IREF | 25 uA +-10% into the bias mirror; the power-up rows run it arriving 1 us after VDD |
| VDD, VSS | 1.62 to 1.98 V |

## Results

From `signoff run signoff/wispbq.toml` on 2026-12-25, made after the last circuit change (the conveyor's load,
tail and CC), with both biquads as the extracted layout (Magic, capacitance only) and the bias mirror as a
schematic, at the corners tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R
and C). Every bench drives 25 uA into the IREF pin. With the pending list as it now stands the run ends
SIGNOFF OPEN: 47 of its 55 rows are met, and the eight that miss are all in `signoff/pending` with their
figures (the project's device_margin and fc_b_ss_hot_1v62, and six rows of THD in range A over the stated
operating conditions).
A release run (`--release`) admits no open row, so it would end SIGNOFF FAIL; it was not run for this table.
Mismatch rows give the least and greatest of 30 fixed-seed samples at each corner they name.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| fc_a | MHz | 38 to 68 | 50.8 | 41.7 | 60.0 | met |
| fc_b | MHz | 19 to 34 | 24.6 | 20.3 | 29.6 | met |
| gain_a | dB | 10 to 20 | 15.9 | 16.0 | 15.7 | met |
| gain_b | dB | 10 to 20 | 15.4 | 15.7 | 15.0 | met |
| atten_a | dB | at least 12 | 19.8 | 16.3 | 29.5 | met |
| atten_b | dB | at least 12 | 17.0 | 16.3 | 19.9 | met |
| thd_a | dB | at most -40 | -46.7 | -45.4 | -42.8 | met |
| thd_b | dB | at most -40 | -53.9 | -50.8 | -48.8 | met |
| noise_a | pA/rtHz | at most 25 | 14.4 | 11.9 | 18.7 | met |
| noise_b | pA/rtHz | at most 25 | 12.9 | 10.9 | 16.4 | met |
| noise stretch, both ranges | pA/rtHz | at most 15 at tt | 14.4, 12.9 | | | reached |
| idd | mA | at most 2.2 at tt | 2.05 | | | met |
| function_tt, function, three tones through two range changes | dB | 10 to 20 | 15.4 to 15.9 | 15.1 to 15.5 | 14.9 to 15.6 | met |
| loop_pm, worst of 4 loops, 2 ranges | deg | at least 45 | 55.8 | 49.5 | 62.5 | met |
| loop_gm | dB | at least 10 | 11.8 | 10.3 | 14.3 | met |
| headroom | V | at most 1.62 | 1.54 | 1.617 | 1.46 | met |
| gain_a_mismatch, gain_b_mismatch | dB | 10 to 20 | 15.7 to 16.2, 15.1 to 15.8 | | | met |
| idd_mismatch | mA | at most 2.2 | 1.96 to 2.15 | | | met |
| thd_a_mismatch | dB | at most -40 | -53.7 to -41.5 | -51.1 to -41.8 | | met |
| thd_b_mismatch | dB | at most -40 | -59.6 to -46.0 | -57.9 to -45.5 | | met |
| model, gain error of the model filter, both ranges | dB | at most 0.5 | 0.012 | 0.002 | 0.020 | met |
| thd_a over the operating conditions, worst two combinations of each corner (project rows) | dB | at most -40 | -39.7, -39.9 | -36.2, -37.5 | -37.7, -37.8 | missed |
| thd_b over the operating conditions, the same combinations (project rows) | dB | at most -40 | -44.6, -44.0 | -40.4, -42.3 | -42.0, -41.4 | met |
| thd_a, thd_b at ff, -40 C, 1.62 V, low R and C (project rows, under ff_hot) | dB | at most -40 | | | -40.4, -47.2 | met |
| device_margin (project row) | mV | at least 50 | | 51.3 | 23.1 | missed at ff_hot |
| range_change_ab, range_change_ba (project rows) | uA | at most 10 | 3.0, 0.3 | 2.5, 0.5 | 3.0, 0.3 | met |
| powerup_change_ab, powerup_edge_ba, powerup_edge_ab (project rows) | uA | at most 10 | 1.5, 0.6, 1.6 | 1.5, 0.6, 1.5 | 2.4, 0.9, 2.4 | met |
| powerup_gate_a, switch gate line before the first change to B (project row) | VDD | at most 0.1 | below 1e-6 | below 1e-6 | below 1e-6 | met |
| powerup_change_ab with IREF 22.5 uA, and its gate line below 1e-6 VDD (project rows) | uA | at most 10 | 1.5 | 1.4 | 2.4 | met |
| range A after power-up at -40 C and 1.98 V (fc_a_cold_1v98 at ff, fc_a_tt_cold_iref_low at tt with IREF 22.5 uA; project rows) | MHz | at least 38 | 52.2 | | 66.9 | met |
| powerup_change_ab at -40 C and 1.98 V (ff; tt with IREF 22.5 uA), and its gate line below 1e-6 VDD (project rows) | uA | at most 10 | 1.7 | | 2.0 | met |
| step_overshoot_a, step_overshoot_b (project rows) | % | at most 10 | 0.01, 0.05 | 0.02, 0.04 | 0.01, 0.06 | met |
| model_gain_a (project row) | dB | 10 to 20 | 15.95 | 15.96 | 15.73 | met |
| fc_b_ss_hot_1v62, fc_b at ss, 125 C, 1.62 V, high R and C (project row, under ss_cold) | MHz | 19 to 34 | | 18.90 | | missed |

The headroom row holds at ss_cold by 3 mV: the filter keeps its gain within 0.5 dB of its 1.8 V value down
to 1.617 V there.

fc_b_ss_hot_1v62 misses its 19 MHz limit at ss, 125 C, 1.62 V with high R and C. Every conveyor change
tried that brought it to 19 MHz took THD at ff, -40 C, 1.62 V, the gain margin at ss_cold, or fc_b at tt,
-40 C with low R and C and IREF 22.5 uA past its limit (design failures notes, Range B at slow and hot).

The conditions rows run THD at every combination of IREF 22.5 and 27.5 uA, a load at OUT of 500 Ohm or a short (1 mOhm)
returned 100 mV below or above VCM, and VCM 50 mV below or above mid-rail, and hold the two worst
combinations of each corner (the whole 16-combination record is doc/records/conditions_before.md, made
before the hold on the same conveyor). Every one of the six missed rows has IREF at 22.5 uA and OUT returned 100 mV
above VCM. The range-A and power-up rows at -40 C and 1.98 V, and those with IREF 22.5 uA, run
where the first hold of the capacitor bank stuck in range B. fc_a_cold_1v98 sits near the window's top
(68 MHz) because the passives put it there at -40 C with low R and C, which the crossings list.

The model rows come from the model bench, which cuts each conveyor out of the extracted biquad, fits the
Verilog-A model to it from its block benches at the corner, and runs the filter once on the transistors and
once on the model. At tt the model gives fc_a of 51.2 MHz and noise at fc of 14.6 pA/rtHz, against
50.8 MHz and 14.4 pA/rtHz on the transistors (same run). Its THD is pessimistic by 3 to 4 dB (`make sweeps` of
2026-12-25, and the design failures notes).

![Current gain of the whole filter at tt in both ranges](doc/response_tt.png)

The response plot is written by `make plots` (doc/plot_response.py) from the ac bench at tt on the
extracted biquad; its title names the run. The drawn biquad is 203 by 249 um (50,618 um2, biquad.area_um2 of
`signoff run signoff/biquad.toml` on 2026-12-25, which ends SIGNOFF PASS with DRC clean in the kit's KLayout
deck and Magic's full rules and LVS matched). It is shown in `doc/biquad_layout.png`, written by
`make layout_plot`. One biquad alone, loaded by the next biquad's input, has fc_a of 53.5, 43.4 and 62.6 MHz
extracted at tt, ss_cold and ff_hot in that run.

The capacitor bank holds both range switches closed until IBP1 of its biquad carries bias. A half copy of
the IBP diode charges a 25 by 25 um MIM capacitor against a nfet mirror that sinks a quarter copy, so the
hold node charges with a fixed fraction of the bias at every corner, supply and temperature. A leak of 30 to
100 nA, which stops once the switches release, keeps them closed while IREF is absent and sets where the
trip falls. From `make hold` on 2026-12-25 over the three corners and six crossings, each with IREF 22.5,
25 and 27.5 uA: the hold trips at 1.16 to 3.74% of the IBP fed (the spread, about three to one, is the
leak's), releases 382 to 724 ns after IBP arrives, and the bank then draws 3.63 to 5.56 uA. Range A is
reached at every one of those 27 points (doc/records/hold.md, doc/records/hold_release.md).

Rows that are still missed are listed in `signoff/pending`, which CI prints, with the other open items.

## Tools and set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout, OpenVAF, Python 3
with the venv module, GNU make, and `signoff`, the project's sign-off tool. The plots also need
matplotlib, and the schematic plot cairosvg (`.venv/bin/pip install matplotlib cairosvg`). `signoff run` prints a verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine with the tools above, two commands set up the Python packages in a virtual
environment (`.venv`, which every make target puts first on its PATH) and build the netlists, the layout
and the model:

    make setup
    make

Every make target finds the kit under `/opt/pdk` when PDK_ROOT is not set. `signoff` started by hand runs
the post steps with the first `python3` on PATH, and they need numpy and scipy, so the environment is
activated first:

    . .venv/bin/activate
    signoff run signoff/biquad.toml

One command then runs the whole filter at tt and prints its table, and one runs the tests:

    make tt
    make test

`make tt` runs each bench once at tt without mismatch samples, prints a line as each bench starts and
ends, and labels each row with the netlist it ran on (the extracted biquad). It runs only the rows that
belong to tt (the conditions rows of tt, the power-up and range-A rows at tt, the model rows), prints
stretch rows as reached or not, and took 12 min 41 s on this machine's 8 cores with nothing else running
(2026-12-24, after `make`). Two of its rows miss: THD in range A at tt's two worst operating conditions, as
in the Results. `make signoff` runs every configuration whole, as CI does. `.ci/run` installs
what it uses, builds from clean, calls `make test` and signs off both configurations.

Runs too long for CI are make targets, each recording its result:

| Target | Record |
|---|---|
| `make sweeps` | THD and gain against amplitude, two tones and the noise spectrum on the model (doc/records/model_sweeps_tt.md), `make sweeps_plots` for their figures |
| `make temperature` | fc, gain and noise from -40 to 125 C on the transistors (doc/records/temperature.md) |
| `make datasheet_plots` | the datasheet's typical curves (doc/records/curves.md) |
| `make crossings`, `make mismatch_corners`, `make vcm_sweep`, `make conveyor_corners`, `make thd_references` | crossings, mismatch at the extreme corners, the VCM source impedance, the conveyor alone and THD against VCM and IREF (doc/design_review.rst) |
| `make hold` | the capacitor bank's start-up hold (trip, delay, static current) and fc of the filter at the three corners and the crossings, IREF 22.5, 25 and 27.5 uA (doc/records/hold.md, doc/records/hold_release.md) |
| `make ccii_block`, `make capbank_ron`, `make bias_block` | one block at one corner, `CORNER=ss_cold` (tt by default) |
| `make reference` | the filter with ideal conveyors, a design aid that is never part of the IP |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ccii, capbank, bias) as xschem schematics and symbols |
| spice/ | the biquad and the top level, hand-written SPICE |
| mag/ | the Magic Tcl script that draws the biquad |
| benches/ | ngspice decks, one a bench |
| model/ | the Verilog-A conveyor model and its wrapper |
| bqmeas/ | measurement package (fc, attenuation, noise pick, THD, tone gain, loop margins, headroom, device margins, transients, linearity, the model fit, record tables) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration that adds the crossings and the block benches to the filter's |
| records/ | the configuration of the temperature record |
| reference/ | the ideal-conveyor reference deck, outside the IP |
| mk/ | make rules for the netlists, the layout and the records |
| tests/ | pytest tests, test inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures, records, figures and their scripts |
