Written from build/signoff/caltide/spec/table.md of the signoff run that .ci/run made on a clean clone, 2026-12-23 (10 min 51 s on 8 cores). make record writes the same table from a fresh signoff run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation over -40 to 125 C after trim, typical | at most 1 | 0.469 | % | tt | 0.469 | 0.469 | met on the schematic |
| Deviation over -40 to 125 C after trim, every corner | at most 1.5 | 18.04 | % | slow_cold | 0.469 | 18.04 | missed on the schematic |
| Deviation over -40 to 125 C after trim, typical (stretch) | at most 0.4 | 0.469 | % | tt | 0.469 | 0.469 | missed on the schematic (stretch) |
| Frequency at 27 C and 3.3 V after trim, typical | at least 11.964, at most 12.036 | 12.004 | MHz | tt | 12.004 | 12.004 | met on the schematic |
| Frequency at 27 C and 3.3 V after trim, every corner | at least 11.964, at most 12.036 | 12.022 | MHz | fast_hot | 11.997 | 12.022 | met on the schematic |
| Frequency at code 0 against code 64 | at most -24 | -26.364 | % | fast_hot | -40.551 | -26.364 | met on the schematic |
| Frequency at code 127 against code 64 | at least 24 | 28.236 | % | slow_cold | 28.236 | 40.181 | met on the schematic |
| Frequency change over VDDH 3.0 to 3.6 V | at most 0.2 | 0.0054 | % | slow_cold | 0.001 | 0.0054 | met on the schematic |
| Duty cycle of CLK at every temperature of the drift sweep | at least 47, at most 53 | 49.95 | % | slow_cold | 49.95 | 50.036 | met on the schematic |
| Current from VDDH at 27 C, trimmed | at most 1 | 0.34968 | mA | tt | 0.34968 | 0.34968 | met on the schematic |
| Input offset sigma, compensation pair 1 | at most 2 | 0.95979 | mV | tt, sigma of 30 samples | 0.95979 | 0.95979 | met on the schematic |
| Input offset sigma, compensation pair 2 | at most 2 | 1.4386 | mV | tt, sigma of 30 samples | 1.4386 | 1.4386 | met on the schematic |
| Input offset sigma, compensation pair 3 | at most 2 | 1.0186 | mV | tt, sigma of 30 samples | 1.0186 | 1.0186 | met on the schematic |
| LDO loop phase margin, lightest and heaviest load | at least 45 | 53.53 | deg | fast_hot | 53.53 | 86.354 | met on the schematic |
| LDO loop gain margin, lightest and heaviest load | at least 10 | 16.638 | dB | fast_hot | 16.638 | 32.175 | met on the schematic |
| Replica-bias loop phase margin, codes 0 and 127 | at least 45 | 81.382 | deg | fast_hot | 81.382 | 84.696 | met on the schematic |
| Replica-bias loop gain margin, codes 0 and 127 | at least 10 | 21.068 | dB | tt | 21.068 | 23.769 | met on the schematic |
| Generator reference-current loop phase margin | at least 45 | 83.613 | deg | slow_cold | 83.613 | 84.284 | met on the schematic |
| Generator reference-current loop gain margin | at least 10 | 21.086 | dB | fast_hot | 21.086 | 22.981 | met on the schematic |
| VDDH at 90% to CLK settled within 1% of its period, code 0 | at most 20 | 2.39 | us | slow_cold | 1.13 | 2.39 | met on the schematic |
| Model frequency against the whole transistor circuit at -40, 27 and 125 C | at most 0.3 |  | % |  |  |  | not measured |
| Highest VDD12 while VDDH ramps from 0 (5 us with VBG present or following VDDH, 1 ms), 0.5 mA load | at most 1.32 | 1.2973 | V | fast_hot | 1.1998 | 1.2973 | met on the schematic |
| VDD12 after the power-up ramps | at least 1.17, at most 1.23 | 1.199 | V | slow_cold | 1.199 | 1.1991 | met on the schematic |
| VDD12 change over VDDH 3.0 to 3.6 V, lightest and heaviest load | at most 2 | 0.38072 | mV/V | fast_hot | 0.011109 | 0.38072 | met on the schematic |
| Generator reference current after release from its zero-current state, VDD12 steady | at least 10 | 12.571 | uA | tt | 12.571 | 12.574 | met on the schematic |
| Highest VDD12 of the whole macro while VDDH ramps from 0 in 5 us | at most 1.32 | 1.2971 | V | fast_hot | 1.2793 | 1.2971 | met on the schematic |
