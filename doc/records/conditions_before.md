# THD over the stated operating conditions, from `make conditions` on 2026-12-24

From `signoff sim signoff/wispbq.toml thd --corner tt,ss_cold,ff_hot --samples 0 --at iref_dc=22.5u,27.5u --at rload=1m,500 --at vret=-0.1,0.1 --at vcm_shift=-0.05,0.05 -j 2`, extracted biquad, 2026-12-24. IREF is 22.5 or 27.5 uA, the OUT load 1 mOhm or 500 Ohm returned 100 mV below or above the VCM pin, and VCM 50 mV below or above vdd/2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| thd.thd_a_db at iref_dc=22.5u rload=1m vcm_shift=-0.05 vret=-0.1 | -41.288 | -37.681 | -37.358 |
| thd.thd_a_db at iref_dc=22.5u rload=1m vcm_shift=-0.05 vret=0.1 | -39.837 | -36.606 | -36.813 |
| thd.thd_a_db at iref_dc=22.5u rload=1m vcm_shift=0.05 vret=-0.1 | -44.177 | -49.136 | -39.319 |
| thd.thd_a_db at iref_dc=22.5u rload=1m vcm_shift=0.05 vret=0.1 | -41.92 | -44.815 | -38.403 |
| thd.thd_a_db at iref_dc=22.5u rload=500.0 vcm_shift=-0.05 vret=-0.1 | -40.216 | -36.856 | -36.946 |
| thd.thd_a_db at iref_dc=22.5u rload=500.0 vcm_shift=-0.05 vret=0.1 | -38.116 | -35.381 | -35.865 |
| thd.thd_a_db at iref_dc=22.5u rload=500.0 vcm_shift=0.05 vret=-0.1 | -42.673 | -46.316 | -38.664 |
| thd.thd_a_db at iref_dc=22.5u rload=500.0 vcm_shift=0.05 vret=0.1 | -38.701 | -40.233 | -36.331 |
| thd.thd_a_db at iref_dc=27.5u rload=1m vcm_shift=-0.05 vret=-0.1 | -48.432 | -39.64 | -43.641 |
| thd.thd_a_db at iref_dc=27.5u rload=1m vcm_shift=-0.05 vret=0.1 | -45.314 | -38.471 | -42.007 |
| thd.thd_a_db at iref_dc=27.5u rload=1m vcm_shift=0.05 vret=-0.1 | -52.939 | -52.958 | -46.867 |
| thd.thd_a_db at iref_dc=27.5u rload=1m vcm_shift=0.05 vret=0.1 | -48.653 | -49.955 | -43.973 |
| thd.thd_a_db at iref_dc=27.5u rload=500.0 vcm_shift=-0.05 vret=-0.1 | -45.747 | -38.611 | -41.98 |
| thd.thd_a_db at iref_dc=27.5u rload=500.0 vcm_shift=-0.05 vret=0.1 | -41.427 | -36.791 | -39.054 |
| thd.thd_a_db at iref_dc=27.5u rload=500.0 vcm_shift=0.05 vret=-0.1 | -49.58 | -51.4 | -43.944 |
| thd.thd_a_db at iref_dc=27.5u rload=500.0 vcm_shift=0.05 vret=0.1 | -41.211 | -41.868 | -38.541 |
| thd.thd_b_db at iref_dc=22.5u rload=1m vcm_shift=-0.05 vret=-0.1 | -49.518 | -43.743 | -43.658 |
| thd.thd_b_db at iref_dc=22.5u rload=1m vcm_shift=-0.05 vret=0.1 | -47.287 | -42.253 | -42.41 |
| thd.thd_b_db at iref_dc=22.5u rload=1m vcm_shift=0.05 vret=-0.1 | -50.806 | -51.738 | -45.597 |
| thd.thd_b_db at iref_dc=22.5u rload=1m vcm_shift=0.05 vret=0.1 | -49.499 | -52.72 | -43.927 |
| thd.thd_b_db at iref_dc=22.5u rload=500.0 vcm_shift=-0.05 vret=-0.1 | -48.153 | -42.719 | -42.79 |
| thd.thd_b_db at iref_dc=22.5u rload=500.0 vcm_shift=-0.05 vret=0.1 | -43.872 | -40.262 | -40.381 |
| thd.thd_b_db at iref_dc=22.5u rload=500.0 vcm_shift=0.05 vret=-0.1 | -50.843 | -54.906 | -44.534 |
| thd.thd_b_db at iref_dc=22.5u rload=500.0 vcm_shift=0.05 vret=0.1 | -43.487 | -44.45 | -40.204 |
| thd.thd_b_db at iref_dc=27.5u rload=1m vcm_shift=-0.05 vret=-0.1 | -54.007 | -43.861 | -50.197 |
| thd.thd_b_db at iref_dc=27.5u rload=1m vcm_shift=-0.05 vret=0.1 | -52.834 | -42.594 | -48.047 |
| thd.thd_b_db at iref_dc=27.5u rload=1m vcm_shift=0.05 vret=-0.1 | -51.284 | -50.023 | -51.827 |
| thd.thd_b_db at iref_dc=27.5u rload=1m vcm_shift=0.05 vret=0.1 | -57.271 | -58.309 | -50.362 |
| thd.thd_b_db at iref_dc=27.5u rload=500.0 vcm_shift=-0.05 vret=-0.1 | -53.543 | -42.801 | -48.178 |
| thd.thd_b_db at iref_dc=27.5u rload=500.0 vcm_shift=-0.05 vret=0.1 | -46.033 | -40.285 | -43.137 |
| thd.thd_b_db at iref_dc=27.5u rload=500.0 vcm_shift=0.05 vret=-0.1 | -57.66 | -58.084 | -50.41 |
| thd.thd_b_db at iref_dc=27.5u rload=500.0 vcm_shift=0.05 vret=0.1 | -44.792 | -45.081 | -41.978 |
