# Long sweeps on the conveyor model at tt

Made by `make sweeps SWEEP_CORNER=tt` on 2026-12-25 (UTC). The four conveyors are the Verilog-A model, each fitted at tt by the model bench from its own block benches on the drawn conveyor, cut from the extracted biquad. The rest of the filter is the extracted biquad (passives, capacitor bank and wiring) and the bias mirror's schematic. The transistor figures come from the extracted biquad, run at the same corner. The model bench gave a midband gain error of 0.012 dB in this run.

## Gain and THD against input amplitude

A tone at the centre (range A 51.23 MHz, range B 24.68 MHz), eight periods after 16 of settling, nine harmonics.

| Input peak (uA) | Gain A (dB) | THD A (dB) | Gain B (dB) | THD B (dB) |
|---|---|---|---|---|
| 1 | 15.95 | -63.4 | 15.45 | -70.1 |
| 2 | 15.95 | -58.1 | 15.45 | -64.0 |
| 5 | 15.96 | -50.2 | 15.45 | -56.0 |
| 10 | 15.97 | -43.9 | 15.46 | -49.7 |
| 15 | 16.00 | -40.0 | 15.48 | -45.8 |
| 20 | 16.03 | -37.0 | 15.50 | -42.9 |
| 25 | 16.07 | -34.5 | 15.53 | -40.4 |
| 30 | 16.12 | -32.3 | 15.57 | -38.3 |
| 35 | 16.18 | -30.4 | 15.61 | -36.3 |
| 40 | 16.25 | -28.6 | 15.66 | -34.6 |

Range A: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

Range B: the gain does not fall by 1 dB up to 40 uA peak, so the 1 dB compression point lies above the sweep.

| THD at 10 uA peak | Model (dB) | Transistors, thd bench (dB) |
|---|---|---|
| Range A | -43.9 | -46.7 |
| Range B | -49.7 | -53.9 |

## Two-tone intermodulation

Two equal tones 1 MHz either side of the centre (range A 50 and 52 MHz, range B 24 and 26 MHz). IM3 is the larger third-order product against the tones.

| Peak of each tone (uA) | IM3 A (dBc) | IIP3 A (uA) | IM3 B (dBc) | IIP3 B (uA) |
|---|---|---|---|---|
| 2.5 | -72.6 | 163 | -77.7 | 219 |
| 5 | -60.8 | 165 | -66.4 | 228 |
| 10 | -48.8 | 166 | -54.3 | 228 |

## Noise

Input-referred noise current from .noise, source 50 kOhm and 0.2 pF, load 200 Ohm.

| | Range A | Range B |
|---|---|---|
| At fc, model (pA/rtHz) | 14.6 | 13.0 |
| At fc, transistors (pA/rtHz) | 14.4 | 12.9 |
| At 1 MHz, model (pA/rtHz) | 747.2 | 492.0 |
| At 10 MHz, model (pA/rtHz) | 27.3 | 14.2 |
| At 100 MHz, model (pA/rtHz) | 18.2 | 31.2 |
| At 300 MHz, model (pA/rtHz) | 72.4 | 224.8 |

