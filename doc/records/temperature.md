# Centre frequency, midband gain and input noise at the centre against temperature, from `make temperature` on 2026-12-25

From `signoff sim records/temperature.toml ac noise --corner tt_m40,tt_m20,tt_0,tt_20,tt,tt_45,tt_65,tt_85,tt_105,tt_125 --samples 0 -j 2`, at tt and 1.8 V with typical passives, so the resistors and capacitors follow temperature through their own coefficients alone.

Every run had the biquad extracted from its layout and the bias as its schematic.

| Temperature (C) | ac.fc_a_mhz | ac.fc_b_mhz | ac.gain_a_db | ac.gain_b_db | noise.noise_a_pa | noise.noise_b_pa |
|---|---|---|---|---|---|---|
| -40 | 52.144 | 25.196 | 15.746 | 15.485 | 12.587 | 11.359 |
| -20 | 51.811 | 25.042 | 15.815 | 15.477 | 13.122 | 11.818 |
| 0 | 51.434 | 24.87 | 15.874 | 15.467 | 13.655 | 12.274 |
| 20 | 51.008 | 24.679 | 15.924 | 15.455 | 14.186 | 12.729 |
| 27 | 50.847 | 24.607 | 15.94 | 15.45 | 14.372 | 12.889 |
| 45 | 50.408 | 24.414 | 15.974 | 15.435 | 14.851 | 13.302 |
| 65 | 49.871 | 24.182 | 16.003 | 15.415 | 15.388 | 13.767 |
| 85 | 49.285 | 23.932 | 16.021 | 15.389 | 15.934 | 14.244 |
| 105 | 48.65 | 23.664 | 16.025 | 15.358 | 16.494 | 14.742 |
| 125 | 47.968 | 23.377 | 16.014 | 15.318 | 17.079 | 15.27 |
