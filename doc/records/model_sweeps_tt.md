# Long sweeps on the conveyor model at tt

Made by `make sweeps SWEEP_CORNER=tt` on 2026-12-24 (UTC). The four conveyors are the Verilog-A model, each fitted at tt by the model bench from its own block benches on the drawn conveyor, cut from the extracted biquad. The rest of the filter is the extracted biquad (passives, capacitor bank and wiring) and the bias mirror's schematic. The transistor figures come from the extracted biquad, run at the same corner. The model bench gave a midband gain error of 0.011 dB in this run.

## Gain and THD against input amplitude

A tone at the centre (range A 51.94 MHz, range B 25.00 MHz), eight periods after 16 of settling, nine harmonics.

| Input peak (uA) | Gain A (dB) | THD A (dB) | Gain B (dB) | THD B (dB) |
|---|---|---|---|---|
| 1 | 16.32 | -60.9 | 15.67 | -66.6 |
| 2 | 16.32 | -55.3 | 15.68 | -60.6 |
| 5 | 16.33 | -47.3 | 15.68 | -52.5 |
| 10 | 16.34 | -41.1 | 15.69 | -46.4 |
| 15 | 16.37 | -37.2 | 15.71 | -42.6 |
| 20 | 16.41 | -34.3 | 15.73 | -39.8 |
| 25 | 16.46 | -31.9 | 15.77 | -37.4 |
| 30 | 16.51 | -29.8 | 15.81 | -35.4 |
| 35 | 16.58 | -28.0 | 15.85 | -33.6 |
| 40 | 16.66 | -26.4 | 15.91 | -32.0 |

Range A: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

Range B: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

| THD at 10 uA peak | Model (dB) | Transistors, thd bench (dB) |
|---|---|---|
| Range A | -41.1 | -44.9 |
| Range B | -46.4 | -52.8 |

## Two-tone intermodulation

Two equal tones 1 MHz either side of the centre (range A 51 and 53 MHz, range B 24 and 26 MHz). IM3 is the larger third-order product against the tones.

| Peak of each tone (uA) | IM3 A (dBc) | IIP3 A (uA) | IM3 B (dBc) | IIP3 B (uA) |
|---|---|---|---|---|
| 2.5 | -70.8 | 147 | -76.9 | 209 |
| 5 | -59.0 | 150 | -65.4 | 215 |
| 10 | -47.0 | 150 | -53.3 | 215 |

## Noise

Input-referred noise current from .noise, source 50 kOhm and 0.2 pF, load 200 Ohm.

| | Range A | Range B |
|---|---|---|
| At fc, model (pA/rtHz) | 14.4 | 12.8 |
| At fc, transistors (pA/rtHz) | 14.2 | 12.7 |
| At 1 MHz, model (pA/rtHz) | 748.6 | 484.9 |
| At 10 MHz, model (pA/rtHz) | 26.7 | 13.9 |
| At 100 MHz, model (pA/rtHz) | 17.9 | 30.3 |
| At 300 MHz, model (pA/rtHz) | 74.8 | 233.1 |

