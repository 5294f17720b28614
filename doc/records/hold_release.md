# Range A of the filter after the hold releases, from `make hold` on 2026-12-25

From `signoff sim crossings/crossings.toml capbank_hold ac --corner tt,ff_hot,ss_cold,ss_cold_1v62_rclow,tt_cold_1v80_rclow,ff_cold_1v98_rclow,ff_hot_1v62_rclow,ss_hot_1v62_rchigh,ff_hot_1v98_rchigh --at iref_dc=22.5u,25u,27.5u --samples 0 -j 4`, the ac bench on the extracted biquad with RANGE low for fc_a and high for fc_b. A bank left holding gives fc_a equal to fc_b.

| Figure | tt | ff_hot | ss_cold | ss_cold_1v62_rclow | tt_cold_1v80_rclow | ff_cold_1v98_rclow | ff_hot_1v62_rclow | ss_hot_1v62_rchigh | ff_hot_1v98_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| ac.fc_a_mhz at iref_dc=22.5u | 50.811 | 59.018 | 41.827 | 71.974 | 69.511 | 66.432 | 58.335 | 38.75 | 35.754 |
| ac.fc_a_mhz at iref_dc=25u | 50.847 | 60.035 | 41.716 | 72.394 | 69.812 | 66.855 | 59.631 | 38.837 | 35.915 |
| ac.fc_a_mhz at iref_dc=27.5u | 50.811 | 60.718 | 41.619 | 72.483 | 69.85 | 67.037 | 60.593 | 38.909 | 36.046 |
| ac.fc_b_mhz at iref_dc=22.5u | 24.662 | 29.607 | 20.294 | 35.479 | 33.933 | 32.222 | 29.83 | 18.91 | 17.362 |
| ac.fc_b_mhz at iref_dc=25u | 24.607 | 29.626 | 20.261 | 35.174 | 33.757 | 32.2 | 29.915 | 18.903 | 17.44 |
| ac.fc_b_mhz at iref_dc=27.5u | 24.579 | 29.65 | 20.247 | 34.938 | 33.623 | 32.192 | 30.004 | 18.927 | 17.521 |
