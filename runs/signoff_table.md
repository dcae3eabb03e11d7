Written from build/signoff/caltide/spec/table.md of the signoff run that .ci/run made on a clean clone on 2026-12-23
(1716 s of wall time, 12,302 s of user CPU on 8 cores); the generator's own configuration ran after it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation over -40 to 125 C after trim, typical | at most 1 | 0.5616 | % | tt | 0.5616 | 0.5616 | met on the schematic |
| Deviation over -40 to 125 C after trim, every corner | at most 1.5 | 2.3892 | % | fast_hot | 0.2867 | 2.3892 | missed on the schematic |
| Deviation over -40 to 125 C after trim, typical (stretch) | at most 0.4 | 0.5616 | % | tt | 0.5616 | 0.5616 | missed on the schematic (stretch) |
| Frequency at 27 C and 3.3 V after trim, typical | at least 11.964, at most 12.036 | 11.97 | MHz | tt | 11.97 | 11.97 | met on the schematic |
| Frequency at 27 C and 3.3 V after trim, every corner | at least 11.964, at most 12.036 | 11.97 | MHz | tt | 11.97 | 12.026 | met on the schematic |
| Frequency at code 0 against code 64 | at most -24 | -24.318 | % | slow_cold | -24.34 | -24.318 | met on the schematic |
| Frequency at code 127 against code 64 | at least 24 | 32.497 | % | fast_hot | 32.497 | 32.689 | met on the schematic |
| Frequency change over VDDH 3.0 to 3.6 V | at most 0.2 | 0.0019 | % | slow_cold | 0.0004 | 0.0019 | met on the schematic |
| Duty cycle of CLK at every temperature of the drift sweep | at least 47, at most 53 | 50.102 | % | slow_cold | 50.017 | 50.102 | met on the schematic |
| Current from VDDH at 27 C, trimmed | at most 1 | 0.43531 | mA | tt | 0.43531 | 0.43531 | met on the schematic |
| Input offset sigma, compensation pair 1 | at most 2 | 1.0921 | mV | tt, sigma of 30 samples | 1.0921 | 1.0921 | met on the schematic |
| Input offset sigma, compensation pair 2 | at most 2 | 0.88334 | mV | tt, sigma of 30 samples | 0.88334 | 0.88334 | met on the schematic |
| Input offset sigma, compensation pair 3 | at most 2 | 0.86476 | mV | tt, sigma of 30 samples | 0.86476 | 0.86476 | met on the schematic |
| LDO loop phase margin, lightest and heaviest load | at least 45 | 53.519 | deg | fast_hot | 53.519 | 86.353 | met on the schematic |
| LDO loop gain margin, lightest and heaviest load | at least 10 | 16.638 | dB | fast_hot | 16.638 | 32.174 | met on the schematic |
| Replica-bias loop phase margin, codes 0 and 127 | at least 45 | 52.708 | deg | fast_hot | 52.708 | 89.856 | met on the schematic |
| Replica-bias loop gain margin, codes 0 and 127 | at least 10 | 10.73 | dB | slow_cold | 10.73 | 24.029 | met on the schematic |
| Generator reference-current loop phase margin | at least 45 | 47.195 | deg | fast_hot | 47.195 | 60.921 | met on the schematic |
| Generator reference-current loop gain margin | at least 10 | 33.01 | dB | fast_hot | 33.01 | 40.884 | met on the schematic |
| VDDH at 90% to CLK settled within 1% of its period, code 0 | at most 20 | 2.87 | us | slow_cold | 0.931 | 2.87 | met on the schematic |
| Model frequency against the whole transistor circuit at -40, 27 and 125 C | at most 0.3 | 0.4323 | % | fast_hot | 0.0444 | 0.4323 | missed on the schematic |
| Highest VDD12 while VDDH ramps from 0 (5 us with VBG present or following VDDH, 1 ms), 0.5 mA load | at most 1.32 | 1.1999 | V | tt | 1.199 | 1.1999 | met on the schematic |
| VDD12 after the power-up ramps | at least 1.17, at most 1.23 | 1.199 | V | slow_cold | 1.199 | 1.2002 | met on the schematic |
| Highest VDD12 while VDDH ramps from 0 in 5 us with VBG present, 20 uA load | at most 1.32 | 1.2002 | V | fast_hot | 1.1993 | 1.2002 | met on the schematic |
| VDD12 change over VDDH 3.0 to 3.6 V, lightest and heaviest load | at most 2 | 0.38321 | mV/V | fast_hot | 0.01111 | 0.38321 | met on the schematic |
| Generator reference current after the bias core is released from its zero-current state, VDD12 steady | at least 10 | 12.269 | uA | slow_cold | 12.269 | 12.822 | met on the schematic |
| Highest VDD12 of the whole macro while VDDH ramps from 0 in 5 us | at most 1.32 | 1.2013 | V | fast_hot | 1.2004 | 1.2013 | met on the schematic |
| Generator reference current after a 1 ms VDDH ramp of the bias core without the ring | at least 10 | 12.269 | uA | slow_cold | 12.269 | 12.822 | met on the schematic |
| VDD12 at the end of the 1 ms ramp of the bias core | at least 1.17, at most 1.23 | 1.1991 | V | slow_cold | 1.1991 | 1.1995 | met on the schematic |
| Largest step of I_REF between neighbouring codes, DC over all 128 codes | at most 0.55 | 0.54081 | % | fast_hot | 0.54021 | 0.54081 | met on the schematic |
| Largest step of I_REF between neighbouring codes, every one of 5 mismatch samples | at most 0.6 | 0.55314 | % | tt sample 2 | 0.53877 | 0.55314 | met on the schematic |
| Largest differential nonlinearity of the trim DAC | at most 0.5 | 0.014149 | LSB | fast_hot | 0.00055546 | 0.014149 | met on the schematic |
| I_REF rises at every code of the trim DAC (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Deviation over -40 to 125 C after trim, real-number model on block runs, typical | at most 1 | 0.5582 | % | tt | 0.5582 | 0.5582 | met on the schematic |
