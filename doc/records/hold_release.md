# Range A of the filter after the hold releases, from `make hold` on 2026-12-24

From `signoff sim crossings/crossings.toml capbank_hold ac --corner tt,ff_hot,ss_cold,ss_cold_1v62_rclow,tt_cold_1v80_rclow,ff_cold_1v98_rclow,ff_hot_1v62_rclow,ss_hot_1v62_rchigh,ff_hot_1v98_rchigh --at iref_dc=22.5u,25u,27.5u --samples 0 -j 4`, the ac bench on the extracted biquad with RANGE low for fc_a and high for fc_b. A bank left holding gives fc_a equal to fc_b.

| Figure | tt | ff_hot | ss_cold | ss_cold_1v62_rclow | tt_cold_1v80_rclow | ff_cold_1v98_rclow | ff_hot_1v62_rclow | ss_hot_1v62_rchigh | ff_hot_1v98_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| ac.fc_a_mhz at iref_dc=22.5u | 51.503 | 59.543 | 42.253 | 72.649 | 70.488 | 67.746 | 58.762 | 39.06 | 36.157 |
| ac.fc_a_mhz at iref_dc=25u | 51.548 | 60.755 | 42.11 | 73.292 | 70.926 | 68.24 | 60.269 | 39.145 | 36.311 |
| ac.fc_a_mhz at iref_dc=27.5u | 51.487 | 61.557 | 41.979 | 73.49 | 71 | 68.418 | 61.367 | 39.196 | 36.422 |
| ac.fc_b_mhz at iref_dc=22.5u | 25.022 | 30.171 | 20.472 | 36.121 | 34.589 | 32.951 | 30.438 | 19.074 | 17.544 |
| ac.fc_b_mhz at iref_dc=25u | 24.926 | 30.152 | 20.415 | 35.733 | 34.338 | 32.864 | 30.487 | 19.038 | 17.607 |
| ac.fc_b_mhz at iref_dc=27.5u | 24.863 | 30.137 | 20.382 | 35.427 | 34.143 | 32.799 | 30.538 | 19.039 | 17.675 |
