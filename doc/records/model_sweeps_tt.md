# Long sweeps on the conveyor model at tt

Made by `make sweeps SWEEP_CORNER=tt` on 2026-12-24 (UTC). The four conveyors are the Verilog-A model, each fitted at tt by the model bench from its own block benches on the drawn conveyor, cut from the extracted biquad. The rest of the filter is the extracted biquad (passives, capacitor bank and wiring) and the bias mirror's schematic. The transistor figures come from the extracted biquad, run at the same corner. The model bench gave a midband gain error of 0.025 dB in this run.

## Gain and THD against input amplitude

A tone at the centre (range A 52.22 MHz, range B 25.03 MHz), eight periods after 16 of settling, nine harmonics.

| Input peak (uA) | Gain A (dB) | THD A (dB) | Gain B (dB) | THD B (dB) |
|---|---|---|---|---|
| 1 | 16.41 | -61.0 | 15.69 | -66.6 |
| 2 | 16.41 | -55.3 | 15.69 | -60.6 |
| 5 | 16.42 | -47.3 | 15.70 | -52.5 |
| 10 | 16.43 | -41.0 | 15.71 | -46.4 |
| 15 | 16.46 | -37.2 | 15.73 | -42.6 |
| 20 | 16.50 | -34.3 | 15.75 | -39.8 |
| 25 | 16.55 | -31.9 | 15.78 | -37.4 |
| 30 | 16.60 | -29.8 | 15.82 | -35.4 |
| 35 | 16.67 | -28.0 | 15.87 | -33.6 |
| 40 | 16.75 | -26.3 | 15.93 | -32.0 |

Range A: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

Range B: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

| THD at 10 uA peak | Model (dB) | Transistors, thd bench (dB) |
|---|---|---|
| Range A | -41.0 | -44.7 |
| Range B | -46.4 | -52.7 |

## Two-tone intermodulation

Two equal tones 1 MHz either side of the centre (range A 51 and 53 MHz, range B 24 and 26 MHz). IM3 is the larger third-order product against the tones.

| Peak of each tone (uA) | IM3 A (dBc) | IIP3 A (uA) | IM3 B (dBc) | IIP3 B (uA) |
|---|---|---|---|---|
| 2.5 | -70.7 | 147 | -76.9 | 209 |
| 5 | -59.0 | 149 | -65.4 | 215 |
| 10 | -46.9 | 149 | -53.3 | 215 |

## Noise

Input-referred noise current from .noise, source 50 kOhm and 0.2 pF, load 200 Ohm.

| | Range A | Range B |
|---|---|---|
| At fc, model (pA/rtHz) | 14.4 | 12.8 |
| At fc, transistors (pA/rtHz) | 14.2 | 12.7 |
| At 1 MHz, model (pA/rtHz) | 749.0 | 484.9 |
| At 10 MHz, model (pA/rtHz) | 26.7 | 13.9 |
| At 100 MHz, model (pA/rtHz) | 17.8 | 30.2 |
| At 300 MHz, model (pA/rtHz) | 73.7 | 233.3 |

