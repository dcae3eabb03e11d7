Written from build/signoff/caltide/spec/table.md of the signoff run that .ci/run made on a clean clone on 2026-12-23 (SIGNOFF OPEN, 996 s of wall time and 6986 s of user CPU on 8 cores).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation over -40 to 125 C after trim, typical | at most 1 | 0.4852 | % | tt | 0.4852 | 0.4852 | met on the schematic |
| Deviation over -40 to 125 C after trim, every corner | at most 1.5 | 2.1166 | % | fast_hot | 0.2191 | 2.1166 | missed on the schematic |
| Deviation over -40 to 125 C after trim, typical (stretch) | at most 0.4 | 0.4852 | % | tt | 0.4852 | 0.4852 | missed on the schematic (stretch) |
| Frequency at 27 C and 3.3 V after trim, typical | at least 11.964, at most 12.036 | 12.018 | MHz | tt | 12.018 | 12.018 | met on the schematic |
| Frequency at 27 C and 3.3 V after trim, every corner | at least 11.964, at most 12.036 | 12.359 | MHz | fast_hot | 11.999 | 12.359 | missed on the schematic |
| Frequency at code 0 against code 64 | at most -24 | -24.859 | % | fast_hot | -24.931 | -24.859 | met on the schematic |
| Frequency at code 127 against code 64 | at least 24 | 24.49 | % | fast_hot | 24.49 | 24.561 | met on the schematic |
| Frequency change over VDDH 3.0 to 3.6 V | at most 0.2 | 0.0017 | % | slow_cold | 0.0001 | 0.0017 | met on the schematic |
| Duty cycle of CLK at every temperature of the drift sweep | at least 47, at most 53 | 50.101 | % | slow_cold | 50.019 | 50.101 | met on the schematic |
| Current from VDDH at 27 C, trimmed | at most 1 | 0.43774 | mA | tt | 0.43774 | 0.43774 | met on the schematic |
| Input offset sigma, compensation pair 1 | at most 2 | 1.0474 | mV | tt, sigma of 30 samples | 1.0474 | 1.0474 | met on the schematic |
| Input offset sigma, compensation pair 2 | at most 2 | 1.0451 | mV | tt, sigma of 30 samples | 1.0451 | 1.0451 | met on the schematic |
| Input offset sigma, compensation pair 3 | at most 2 | 1.2056 | mV | tt, sigma of 30 samples | 1.2056 | 1.2056 | met on the schematic |
| LDO loop phase margin, lightest and heaviest load | at least 45 | 53.53 | deg | fast_hot | 53.53 | 86.354 | met on the schematic |
| LDO loop gain margin, lightest and heaviest load | at least 10 | 16.638 | dB | fast_hot | 16.638 | 32.175 | met on the schematic |
| Replica-bias loop phase margin, codes 0 and 127 | at least 45 | 53.004 | deg | fast_hot | 53.004 | 89.782 | met on the schematic |
| Replica-bias loop gain margin, codes 0 and 127 | at least 10 | 10.844 | dB | slow_cold | 10.844 | 24.149 | met on the schematic |
| Generator reference-current loop phase margin | at least 45 | 67.384 | deg | fast_hot | 67.384 | 75.488 | met on the schematic |
| Generator reference-current loop gain margin | at least 10 | 32.523 | dB | fast_hot | 32.523 | 41.519 | met on the schematic |
| VDDH at 90% to CLK settled within 1% of its period, code 0 | at most 20 | 5.672 | us | slow_cold | 0.518 | 5.672 | met on the schematic |
| Model frequency against the whole transistor circuit at -40, 27 and 125 C | at most 0.3 |  | % |  |  |  | not measured |
| Highest VDD12 while VDDH ramps from 0 (5 us with VBG present or following VDDH, 1 ms), 0.5 mA load | at most 1.32 | 1.2973 | V | fast_hot | 1.1998 | 1.2973 | met on the schematic |
| VDD12 after the power-up ramps | at least 1.17, at most 1.23 | 1.199 | V | slow_cold | 1.199 | 1.1991 | met on the schematic |
| VDD12 change over VDDH 3.0 to 3.6 V, lightest and heaviest load | at most 2 | 0.38072 | mV/V | fast_hot | 0.011109 | 0.38072 | met on the schematic |
| Generator reference current after the bias core is released from its zero-current state, VDD12 steady | at least 10 | 12.577 | uA | slow_cold | 12.577 | 13.192 | met on the schematic |
| Highest VDD12 of the whole macro while VDDH ramps from 0 in 5 us | at most 1.32 | 1.3716 | V | slow_cold | 1.2842 | 1.3716 | missed on the schematic |
| Generator reference current after a 1 ms VDDH ramp of the bias core without the ring | at least 10 | 12.577 | uA | slow_cold | 12.577 | 13.192 | met on the schematic |
| VDD12 at the end of the 1 ms ramp of the bias core | at least 1.17, at most 1.23 | 1.1991 | V | slow_cold | 1.1991 | 1.1995 | met on the schematic |
| Largest step of I_REF between neighbouring codes, DC over all 128 codes | at most 0.55 | 0.54947 | % | fast_hot | 0.5491 | 0.54947 | met on the schematic |
| Largest differential nonlinearity of the trim DAC | at most 0.5 | 0.026177 | LSB | fast_hot | 0.002232 | 0.026177 | met on the schematic |
| I_REF rises at every code of the trim DAC (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
