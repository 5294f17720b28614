# Centre frequency, midband gain and input noise at the centre against temperature, from `make temperature` on 2026-12-24

From `signoff sim records/temperature.toml ac noise --corner tt_m40,tt_m20,tt_0,tt_20,tt,tt_45,tt_65,tt_85,tt_105,tt_125 --samples 0 -j 2`, at tt and 1.8 V with typical passives, so the resistors and capacitors follow temperature through their own coefficients alone.

Every run had the biquad extracted from its layout and the bias as its schematic.

| Temperature (C) | ac.fc_a_mhz | ac.fc_b_mhz | ac.gain_a_db | ac.gain_b_db | noise.noise_a_pa | noise.noise_b_pa |
|---|---|---|---|---|---|---|
| -40 | 53.19 | 25.518 | 16.156 | 15.699 | 12.397 | 11.192 |
| -20 | 52.864 | 25.371 | 16.236 | 15.698 | 12.936 | 11.656 |
| 0 | 52.486 | 25.203 | 16.306 | 15.694 | 13.472 | 12.115 |
| 20 | 52.051 | 25.015 | 16.367 | 15.688 | 14.005 | 12.575 |
| 27 | 51.886 | 24.944 | 16.385 | 15.685 | 14.192 | 12.736 |
| 45 | 51.431 | 24.751 | 16.428 | 15.675 | 14.673 | 13.152 |
| 65 | 50.868 | 24.517 | 16.465 | 15.66 | 15.21 | 13.619 |
| 85 | 50.251 | 24.263 | 16.488 | 15.639 | 15.752 | 14.096 |
| 105 | 49.574 | 23.986 | 16.496 | 15.611 | 16.309 | 14.591 |
| 125 | 48.841 | 23.685 | 16.484 | 15.572 | 16.891 | 15.117 |
