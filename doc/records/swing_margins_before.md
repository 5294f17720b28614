# Least V_DS - V_DSsat of each conveyor's tail and top stack over a period of the THD tone, from `make swing_margins` on 2026-12-24

From `signoff sim crossings/crossings.toml --schematic -j 2 swing --corner ss_cold,ff_hot --samples 0`, range A, 10 uA peak at the centre, on the schematic biquad (the extracted devices are renumbered). Figures in mV; b1 and b2 are the biquads, in and fil the input and filter conveyors.

| Figure | ss_cold | ff_hot |
|---|---|---|
| swing.fa | 4.4933e+07 | 6.628e+07 |
| swing.swing_b1in_tail_mv | 65.503 | 297.08 |
| swing.swing_b1in_px_mv | 32.674 | 37.675 |
| swing.swing_b1in_pxc_mv | 336.2 | 202.9 |
| swing.swing_b1in_pz_mv | 32.282 | 38.194 |
| swing.swing_b1in_pzc_mv | 328.68 | 211.82 |
| swing.swing_b1fil_tail_mv | 48.189 | 284.1 |
| swing.swing_b1fil_px_mv | 28.731 | 32.155 |
| swing.swing_b1fil_pxc_mv | 315.66 | 187.97 |
| swing.swing_b1fil_pz_mv | 30.051 | 33.734 |
| swing.swing_b1fil_pzc_mv | 341.13 | 211.19 |
| swing.swing_b2in_tail_mv | 61.947 | 290.15 |
| swing.swing_b2in_px_mv | -12.175 | -31.613 |
| swing.swing_b2in_pxc_mv | 234.33 | 75.855 |
| swing.swing_b2in_pz_mv | -14.959 | -34.36 |
| swing.swing_b2in_pzc_mv | 193.13 | 57.434 |
| swing.swing_b2fil_tail_mv | 16.654 | 252.83 |
| swing.swing_b2fil_px_mv | -22.739 | -47.661 |
| swing.swing_b2fil_pxc_mv | 184.38 | 42.234 |
| swing.swing_b2fil_pz_mv | -19.588 | -43.248 |
| swing.swing_b2fil_pzc_mv | 241.67 | 95.317 |
| swing.swing_least_mv | -22.739 | -47.661 |
| swing.swing_least_device | none | none |
