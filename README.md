# wispbq

wispbq is a fourth-order current-mode band-pass channel filter for SKY130 at 1.8 V. It filters the pilot
tone and the management channel of an optical-link receiver. Two identical biquads are cascaded, each built
from two class-A second-generation current conveyors (CCII) that use the gm-ratio noise technique: the input
pair runs at a higher gm than its active load, and the Z mirror is 9/4 of the X mirror, so each conveyor has a
current gain of 2.25 ahead of the filter's resistors. The RANGE pin selects range A (about 53 MHz) or range B
(about 26.5 MHz).

This landing is the first cut: every block is transistors, simulated as a schematic with junction areas and
estimated wire loads. No block is drawn yet, and there is no Verilog-A model yet.

## Block diagram

```
             biquad 1                                   biquad 2
 IN ──┬──► X[ccii in]Z ──► A ──► Y[ccii filter]X ─ R2 ─ B ──┬──► X[ccii in]Z ─► ... ─► Z ──► OUT
      │    Y=VCM           │                  Z ────────────┘          (same as biquad 1)
      RD                   R1 to VCM, C1 (+C1B)               R2 to C2 (+C2B)
      CD to VSS            C1, C1B, C2, C2B in capbank, C1B and C2B switched at their bottom plates by RANGE

 bias: IREF 25 uA ──► cascode nfet mirror ──► IBP and IBX of each of the four conveyors
 VCM: from the system, 2 x 10 pF of decoupling at the R1 returns
```

| Pin | Use |
|---|---|
| IN | signal current in, at about VCM; source of at least 20 kOhm and at most 0.2 pF |
| OUT | signal current out, into at most 500 Ohm near VCM |
| VCM | vdd/2 from a source of at most 10 Ohm |
| RANGE | 1.8 V CMOS, low for range A, high for range B |
| IREF | 25 uA into the bias mirror |
| VDD, VSS | 1.62 to 1.98 V |

## Results

From `signoff run signoff/wispbq.toml` on 2026-12-23, every figure on the schematic (no extracted layout yet),
at the corners tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C).

| Row | Limit | tt | Over the three corners |
|---|---|---|---|
| fc_a | 38 to 68 MHz | 55.2 | 45.2 (ss_cold) to 58.2 (ff_hot) |
| fc_b | 19 to 34 MHz | 25.7 | 21.2 (ss_cold) to 29.6 (ff_hot) |
| gain_a | 10 to 20 dB | 16.4 | 14.6 (ff_hot) to 16.5 (ss_cold) |
| gain_b | 10 to 20 dB | 15.1 | 13.8 (ff_hot) to 15.5 (ss_cold) |
| atten_a | at least 12 dB | 27.9 | 21.9 (ss_cold) to 35.2 (ff_hot) |
| atten_b | at least 12 dB | 17.6 | 16.0 (ss_cold) to 23.4 (ff_hot) |
| thd_a | at most -40 dB | -45.1 | -45.1 (tt) to -37.0 (ff_hot), missed at ff_hot |
| thd_b | at most -40 dB | -52.8 | -52.8 (tt) to -39.9 (ff_hot), missed at ff_hot |
| noise_a | at most 25 pA/rtHz | 14.4 | 11.9 (ss_cold) to 19.5 (ff_hot) |
| noise_b | at most 25 pA/rtHz | 12.1 | 10.5 (ss_cold) to 16.1 (ff_hot) |
| noise stretch, both ranges | at most 15 pA/rtHz at tt | 14.4 and 12.1 | |
| idd | at most 2.2 mA at tt | 2.05 | |
| function_tt (transient, range A then B) | 10 to 20 dB | 16.4 and 15.1 | |
| function | 10 to 20 dB | 16.4 and 15.1 | 13.7 (ff_hot) to 16.4 (tt) |
| loop_pm, worst of 4 loops in 2 ranges | at least 45 deg | 57.5 | 50.5 (ss_cold) to 70.8 (ff_hot) |
| loop_gm | at least 10 dB | 13.4 | 11.7 (ss_cold) to 16.6 (ff_hot) |
| headroom | at most 1.62 V | 1.458 | 1.458 (tt) to 1.594 (ss_cold) |
| gain_a_mismatch, 30 samples | 10 to 20 dB | 16.0 to 16.8 | |
| gain_b_mismatch, 30 samples | 10 to 20 dB | 14.8 to 15.5 | |
| idd_mismatch, 30 samples | at most 2.2 mA | 1.97 to 2.12 | |
| model | within 0.5 dB | not built yet | |

![Current gain of the whole filter at tt in both ranges](doc/response_tt.png)

The plot is written by `make plots` (doc/plot_response.py) from the ac bench at tt; its title names the run.

The one biquad alone, loaded by the next biquad's input (`signoff run signoff/biquad.toml`, schematic), has
fc_a of 58.4 MHz at tt and 46.7 MHz at ss_cold.

Rows that are still missed, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Tools and set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy and pytest, GNU
make, and `signoff`, the project's sign-off tool. `signoff run` prints a verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole filter at tt, one bench after the other with its table:

    make tt

Run the tests of the measurement package:

    python3 -m pytest -q

`make signoff` runs both configurations whole, as CI does (`.ci/run`). `make blocks` runs the block benches
that stay outside CI (the conveyor alone, the range switch at ss_cold, the VCM check); their results are
recorded in `doc/design_review.rst`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ccii, capbank, bias) as xschem schematics and symbols, typed out by `generate_cells.py` |
| spice/ | the biquad and the top level, hand-written SPICE |
| benches/ | ngspice decks, one a bench |
| bqmeas/ | measurement package (fc, attenuation, noise pick, THD, tone gain, loop margins, headroom) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | design review table and design failures |
