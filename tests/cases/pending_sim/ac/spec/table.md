| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency, range A | at least 38, at most 68 | 34.331 | MHz | ff_cold_1v98_rclow | 34.331 | 55.237 | missed on the schematic |
| Centre frequency, range B | at least 19, at most 34 | 34.331 | MHz | ff_cold_1v98_rclow | 25.886 | 34.331 | missed on the schematic |
| Midband current gain, range A | at least 10, at most 20 | 15.947 | dB | tt | 15.295 | 15.947 | met on the schematic |
| Midband current gain, range B | at least 10, at most 20 | 15.445 | dB | tt | 15.295 | 15.445 | met on the schematic |
| Attenuation at five times the centre frequency, below the peak, range A | at least 12 | 17.186 | dB | ff_cold_1v98_rclow | 17.186 | 19.444 | met on the schematic |
| Attenuation at five times the centre frequency, below the peak, range B | at least 12 | 16.821 | dB | tt | 16.821 | 17.186 | met on the schematic |
