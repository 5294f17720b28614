# Centre frequency, midband gain and input noise at the centre against temperature, from `make temperature` on 2026-12-24

From `signoff sim records/temperature.toml ac noise --corner tt_m40,tt_m20,tt_0,tt_20,tt,tt_45,tt_65,tt_85,tt_105,tt_125 --samples 0 -j 2`, at tt and 1.8 V with typical passives, so the resistors and capacitors follow temperature through their own coefficients alone.

Every run had the biquad extracted from its layout and the bias as its schematic.

| Temperature (C) | ac.fc_a_mhz | ac.fc_b_mhz | ac.gain_a_db | ac.gain_b_db | noise.noise_a_pa | noise.noise_b_pa |
|---|---|---|---|---|---|---|
| -40 | 52.859 | 25.502 | 16.086 | 15.693 | 12.403 | 11.19 |
| -20 | 52.53 | 25.354 | 16.165 | 15.692 | 12.941 | 11.653 |
| 0 | 52.148 | 25.186 | 16.233 | 15.689 | 13.476 | 12.111 |
| 20 | 51.713 | 24.997 | 16.293 | 15.682 | 14.009 | 12.569 |
| 27 | 51.548 | 24.926 | 16.311 | 15.679 | 14.195 | 12.73 |
| 45 | 51.091 | 24.732 | 16.353 | 15.67 | 14.675 | 13.145 |
| 65 | 50.53 | 24.498 | 16.389 | 15.655 | 15.21 | 13.611 |
| 85 | 49.913 | 24.242 | 16.411 | 15.634 | 15.752 | 14.086 |
| 105 | 49.24 | 23.965 | 16.418 | 15.606 | 16.309 | 14.578 |
| 125 | 48.508 | 23.663 | 16.405 | 15.567 | 16.889 | 15.103 |
