Written from the CI run on a clean clone of c255b2f on 2026-12-23 (bash .ci/run, 1155 s of wall time and 8078 s of user
CPU on eight cores): build/signoff/caltide/spec/table.md of its signoff run signoff/caltide.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation over -40 to 125 C after trim, typical | at most 1 | 0.7472 | % | tt | 0.7472 | 0.7472 | met on the schematic |
| Deviation over -40 to 125 C after trim, every corner | at most 1.5 | 1.2103 | % | fast_hot | 0.6914 | 1.2103 | met on the schematic |
| Deviation over -40 to 125 C after trim, typical (stretch) | at most 0.4 | 0.7472 | % | tt | 0.7472 | 0.7472 | missed on the schematic (stretch) |
| Frequency at 27 C and 3.3 V after trim, typical | at least 11.964, at most 12.036 | 12.012 | MHz | tt | 12.012 | 12.012 | met on the schematic |
| Frequency at 27 C and 3.3 V after trim, every corner | at least 11.964, at most 12.036 | 12.02 | MHz | slow_cold | 12 | 12.02 | met on the schematic |
| Frequency at code 0 against code 64 | at most -24 | -24.315 | % | slow_cold | -24.333 | -24.315 | met on the schematic |
| Frequency at code 127 against code 64 | at least 24 | 32.474 | % | fast_hot | 32.474 | 32.662 | met on the schematic |
| Frequency change over VDDH 3.0 to 3.6 V | at most 0.2 | 0.0027 | % | slow_cold | 0.0006 | 0.0027 | met on the schematic |
| Duty cycle of CLK at every temperature of the drift sweep | at least 47, at most 53 | 50.107 | % | slow_cold | 50.018 | 50.107 | met on the schematic |
| Current from VDDH at 27 C, trimmed | at most 1 | 0.43636 | mA | tt | 0.43636 | 0.43636 | met on the schematic |
| Input offset sigma, compensation pair 1 | at most 2 | 1.3569 | mV | tt, sigma of 30 samples | 1.3569 | 1.3569 | met on the schematic |
| Input offset sigma, compensation pair 2 | at most 2 | 1.0025 | mV | tt, sigma of 30 samples | 1.0025 | 1.0025 | met on the schematic |
| Input offset sigma, compensation pair 3 | at most 2 | 1.0749 | mV | tt, sigma of 30 samples | 1.0749 | 1.0749 | met on the schematic |
| LDO loop phase margin, lightest and heaviest load | at least 45 | 53.519 | deg | fast_hot | 53.519 | 86.353 | met on the schematic |
| LDO loop gain margin, lightest and heaviest load | at least 10 | 16.638 | dB | fast_hot | 16.638 | 32.174 | met on the schematic |
| Replica-bias loop phase margin, codes 0 and 127 | at least 45 | 52.708 | deg | fast_hot | 52.708 | 89.856 | met on the schematic |
| Replica-bias loop gain margin, codes 0 and 127 | at least 10 | 10.73 | dB | slow_cold | 10.73 | 24.029 | met on the schematic |
| Generator reference-current loop phase margin | at least 45 | 47.191 | deg | fast_hot | 47.191 | 60.892 | met on the schematic |
| Generator reference-current loop gain margin | at least 10 | 32.924 | dB | fast_hot | 32.924 | 40.801 | met on the schematic |
| VDDH at 90% to CLK settled within 1% of its period, code 0 | at most 20 | 2.79 | us | slow_cold | 0.934 | 2.79 | met on the schematic |
| Model frequency against the whole transistor circuit at -40, 27 and 125 C | at most 0.3 | 0.1396 | % | fast_hot | 0.0468 | 0.1396 | met on the schematic |
| Highest VDD12 while VDDH ramps from 0 (5 us with VBG present or following VDDH, 1 ms), 0.5 mA load | at most 1.32 | 1.1999 | V | tt | 1.199 | 1.1999 | met on the schematic |
| VDD12 after the power-up ramps | at least 1.17, at most 1.23 | 1.199 | V | slow_cold | 1.199 | 1.2002 | met on the schematic |
| Highest VDD12 while VDDH ramps from 0 in 5 us with VBG present, 20 uA load | at most 1.32 | 1.2002 | V | fast_hot | 1.1993 | 1.2002 | met on the schematic |
| VDD12 change over VDDH 3.0 to 3.6 V, lightest and heaviest load | at most 2 | 0.38321 | mV/V | fast_hot | 0.01111 | 0.38321 | met on the schematic |
| Generator reference current after the bias core is released from its zero-current state, VDD12 steady | at least 10 | 12.247 | uA | slow_cold | 12.247 | 12.795 | met on the schematic |
| Highest VDD12 of the whole macro while VDDH ramps from 0 in 5 us | at most 1.32 | 1.2013 | V | fast_hot | 1.2004 | 1.2013 | met on the schematic |
| Generator reference current after a 1 ms VDDH ramp of the bias core without the ring | at least 10 | 12.247 | uA | slow_cold | 12.247 | 12.795 | met on the schematic |
| VDD12 at the end of the 1 ms ramp of the bias core | at least 1.17, at most 1.23 | 1.1991 | V | slow_cold | 1.1991 | 1.1995 | met on the schematic |
| Largest step of I_REF between neighbouring codes, DC over all 128 codes | at most 0.55 | 0.54081 | % | fast_hot | 0.54021 | 0.54081 | met on the schematic |
| Largest step of I_REF between neighbouring codes, every one of 5 mismatch samples | at most 0.6 | 0.55314 | % | tt sample 2 | 0.53877 | 0.55314 | met on the schematic |
| Largest differential nonlinearity of the trim DAC | at most 0.5 | 0.014147 | LSB | fast_hot | 0.00055868 | 0.014147 | met on the schematic |
| I_REF rises at every code of the trim DAC (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Deviation over -40 to 125 C after trim, real-number model on block runs, typical | at most 1 | 0.7265 | % | tt | 0.7265 | 0.7265 | met on the schematic |
