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
| OUT | signal current out, into at most 500 Ohm near VCM |
| VCM | vdd/2 from a source of at most 10 Ohm |
| RANGE | 1.8 V CMOS, low for range A, high for range B; the first change to B must come 2 us or more after the later of VDD and IREF |
| IREF | 25 uA into the bias mirror |
| VDD, VSS | 1.62 to 1.98 V |

## Results

From `signoff run signoff/wispbq.toml --release` on 2026-12-24, with both biquads as the extracted layout (Magic,
capacitance only) and the bias mirror as a schematic, at the corners tt, ss_cold (ss, 1.62 V, -40 C, high R
and C) and ff_hot (ff, 1.98 V, 125 C, low R and C). Mismatch rows give the least and greatest of 30
fixed-seed samples at each corner they name.

The release run ends SIGNOFF FAIL, because a release admits no open row and two rows are still missed
(thd_a_mismatch and the project's device_margin, both in `signoff/pending` with their attempts). The
ordinary `signoff run` ends SIGNOFF OPEN.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| fc_a | MHz | 38 to 68 | 51.9 | 42.3 | 61.3 | met |
| fc_b | MHz | 19 to 34 | 24.9 | 20.4 | 30.2 | met |
| gain_a | dB | 10 to 20 | 16.4 | 16.3 | 16.3 | met |
| gain_b | dB | 10 to 20 | 15.7 | 15.8 | 15.4 | met |
| atten_a | dB | at least 12 | 20.8 | 16.6 | 31.7 | met |
| atten_b | dB | at least 12 | 17.1 | 16.3 | 20.5 | met |
| thd_a | dB | at most -40 | -44.7 | -44.2 | -40.5 | met |
| thd_b | dB | at most -40 | -52.7 | -51.1 | -46.5 | met |
| noise_a | pA/rtHz | at most 25 | 14.2 | 11.8 | 18.5 | met |
| noise_b | pA/rtHz | at most 25 | 12.7 | 10.7 | 16.3 | met |
| noise stretch, both ranges | pA/rtHz | at most 15 at tt | 14.2, 12.7 | | | met |
| idd | mA | at most 2.2 at tt | 1.94 | | | met |
| function_tt, function, three tones through two range changes | dB | 10 to 20 | 15.7 to 16.4 | 15.3 to 15.8 | 15.2 to 16.1 | met |
| loop_pm, worst of 4 loops, 2 ranges | deg | at least 45 | 55.4 | 49.4 | 61.5 | met |
| loop_gm | dB | at least 10 | 11.9 | 10.4 | 14.4 | met |
| headroom | V | at most 1.62 | 1.51 | 1.59 | 1.42 | met |
| gain_a_mismatch, gain_b_mismatch | dB | 10 to 20 | 16.1 to 16.7, 15.4 to 15.9 | | | met |
| idd_mismatch | mA | at most 2.2 | 1.88 to 2.01 | | | met |
| thd_a_mismatch | dB | at most -40 | -50.1 to -40.7 | -48.8 to -38.9 | | missed in 1 of 30 at ss_cold |
| thd_b_mismatch | dB | at most -40 | -55.6 to -46.7 | -55.3 to -42.9 | | met |
| device_margin (project row) | mV | at least 50 | | 56.9 | 27.9 | missed at ff_hot |
| range_change_ab, range_change_ba (project rows) | uA | at most 10 | 0.8, 4.4 | 0.4, 3.5 | 1.6, 7.1 | met |
| step_overshoot_a, step_overshoot_b (project rows) | % | at most 10 | 0.01, 0.05 | 0.02, 0.04 | 0.01, 0.07 | met |
| model, gain error of the model filter, both ranges | dB | at most 0.5 | 0.025 | 0.029 | 0.051 | met |
| model_gain_a (project row) | dB | 10 to 20 | 16.4 | 16.3 | 16.4 | met |

The model rows come from the model bench, which cuts each conveyor out of the extracted biquad, fits the
Verilog-A model to it from its block benches at the corner, and runs the filter once on the transistors and
once on the model. At tt the model gives fc_a of 52.2 MHz and noise at fc of 14.4 pA/rtHz, against
51.9 MHz and 14.2 pA/rtHz on the transistors. Its THD is pessimistic by 4 to 6 dB (`make sweeps`, and
the design failures notes).

![Current gain of the whole filter at tt in both ranges](doc/response_tt.png)

The response plot is written by `make plots` (doc/plot_response.py) from the ac bench at tt on the
extracted biquad; its title names the run. The drawn biquad (182 by 227 um, DRC clean in the kit's KLayout
deck and Magic's full rules, LVS matched, `signoff run signoff/biquad.toml` gives SIGNOFF PASS) is shown in
`doc/biquad_layout.png`, written by `make layout_plot`. One biquad alone, loaded by the next biquad's input,
has fc_a of 54.9, 44.3 and 63.9 MHz extracted at tt, ss_cold and ff_hot.

Rows that are still missed are listed in `signoff/pending`, which CI prints, with the other open items.
IREF must be within 10% of 25 uA. THD meets its row over that range at tt (`make thd_references`).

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
ends, and labels each row with the netlist it ran on (the extracted biquad). Its run time has not been
measured yet. `make signoff` runs every configuration whole, as CI does. `.ci/run` installs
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
