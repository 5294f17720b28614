# Start-up hold of the capacitor bank, from `make hold` on 2026-12-25

From `signoff sim crossings/crossings.toml capbank_hold ac --corner tt,ff_hot,ss_cold,ss_cold_1v62_rclow,tt_cold_1v80_rclow,ff_cold_1v98_rclow,ff_hot_1v62_rclow,ss_hot_1v62_rchigh,ff_hot_1v98_rchigh --at iref_dc=22.5u,25u,27.5u --samples 0 -j 4`, the bank's schematic alone with a copy of the conveyor's IBP diode, fed 9.86 uA scaled by IREF/25 uA. The trip is the IBP at which ready crosses VDD/2 on a ramp from zero over 10 ms, in percent of the IBP fed. The delay runs from the start of a 100 ns IBP edge, 1 us after VDD, to the switch gate line falling through VDD/2. The static current is the bank's own from VDD, released in range A.

| Figure | tt | ff_hot | ss_cold | ss_cold_1v62_rclow | tt_cold_1v80_rclow | ff_cold_1v98_rclow | ff_hot_1v62_rclow | ss_hot_1v62_rchigh | ff_hot_1v98_rchigh |
|---|---|---|---|---|---|---|---|---|---|
| capbank_hold.trip_pct at iref_dc=22.5u | 2.1853 | 3.347 | 1.4313 | 1.319 | 2.0656 | 3.7393 | 1.8435 | 1.5662 | 3.4476 |
| capbank_hold.trip_pct at iref_dc=25u | 2.0124 | 3.0517 | 1.3388 | 1.2318 | 1.9015 | 3.4019 | 1.6994 | 1.4589 | 3.1488 |
| capbank_hold.trip_pct at iref_dc=27.5u | 1.8691 | 2.8092 | 1.261 | 1.1587 | 1.7661 | 3.1251 | 1.58 | 1.3691 | 2.9025 |
| capbank_hold.delay_ns at iref_dc=22.5u | 578.19 | 585.45 | 565.88 | 457.09 | 500.9 | 552.58 | 491.58 | 620.37 | 723.89 |
| capbank_hold.delay_ns at iref_dc=25u | 523.75 | 530.27 | 513.17 | 415.75 | 454.45 | 500.35 | 446.55 | 561.83 | 654.14 |
| capbank_hold.delay_ns at iref_dc=27.5u | 479.45 | 485.39 | 470.26 | 382.1 | 416.67 | 457.92 | 409.88 | 514.18 | 597.42 |
| capbank_hold.static_ua at iref_dc=22.5u | 3.8006 | 4.7039 | 3.6299 | 3.6293 | 3.7973 | 3.9503 | 4.2628 | 3.6994 | 4.7787 |
| capbank_hold.static_ua at iref_dc=25u | 4.1909 | 5.133 | 4.0038 | 4.0037 | 4.1851 | 4.3501 | 4.6757 | 4.0816 | 5.1449 |
| capbank_hold.static_ua at iref_dc=27.5u | 4.5797 | 5.5598 | 4.3762 | 4.3762 | 4.5707 | 4.7477 | 5.0861 | 4.4626 | 5.562 |
