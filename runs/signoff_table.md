Written from build/signoff/caltide/spec/table.md of the signoff run that .ci/run made on a clean clone on 2026-12-25
(commit 6c1ba5a, SIGNOFF PASS, 1440 s of wall time and 6980 s of user CPU for the whole .ci/run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Deviation over -40 to 125 C after trim, typical | at most 1 | 0.2833 | % | tt | 0.2833 | 0.2833 | met on the schematic |
| Deviation over -40 to 125 C after trim, every corner | at most 1.5 | 1.0061 | % | fast_hot | 0.2833 | 1.0061 | met on the schematic |
| Deviation over -40 to 125 C after trim, typical (stretch) | at most 0.4 | 0.2833 | % | tt | 0.2833 | 0.2833 | met on the schematic (stretch) |
| Frequency at 27 C and 3.3 V after trim, typical | at least 11.964, at most 12.036 | 12.009 | MHz | tt | 12.009 | 12.009 | met on the schematic |
| Frequency at 27 C and 3.3 V after trim, every corner | at least 11.964, at most 12.036 | 12.014 | MHz | fast_hot | 12.009 | 12.014 | met on the schematic |
| Frequency at code 0 against code 64 | at most -24 | -24.716 | % | slow_cold | -25.616 | -24.716 | met on the schematic |
| Frequency at code 127 against code 64 | at least 24 | 33.276 | % | slow_cold | 33.276 | 34.31 | met on the schematic |
| Frequency change over VDDH 3.0 to 3.6 V | at most 0.2 | 0.0024 | % | fast_hot | 0.0004 | 0.0024 | met on the schematic |
| Duty cycle of CLK at every temperature of the drift sweep | at least 47, at most 53 | 50.097 | % | slow_cold | 50.021 | 50.097 | met on the schematic |
| Current from VDDH at 27 C, trimmed | at most 1 | 0.43733 | mA | tt | 0.43733 | 0.43733 | met on the schematic |
| Input offset sigma, compensation pair 1 | at most 2 | 0.94407 | mV | tt, sigma of 30 samples | 0.94407 | 0.94407 | met on the schematic |
| Input offset sigma, compensation pair 2 | at most 2 | 0.89973 | mV | tt, sigma of 30 samples | 0.89973 | 0.89973 | met on the schematic |
| Input offset sigma, compensation pair 3 | at most 2 | 1.0983 | mV | tt, sigma of 30 samples | 1.0983 | 1.0983 | met on the schematic |
| LDO loop phase margin, lightest and heaviest load | at least 45 | 53.519 | deg | fast_hot | 53.519 | 86.353 | met on the schematic |
| LDO loop gain margin, lightest and heaviest load | at least 10 | 16.638 | dB | fast_hot | 16.638 | 32.174 | met on the schematic |
| Replica-bias loop phase margin, codes 0 and 127 | at least 45 | 52.207 | deg | fast_hot | 52.207 | 84.227 | met on the schematic |
| Replica-bias loop gain margin, codes 0 and 127 | at least 10 | 12.189 | dB | slow_cold | 12.189 | 24.683 | met on the schematic |
| Generator reference-current loop phase margin | at least 45 | 66.963 | deg | fast_hot | 66.963 | 91.133 | met on the schematic |
| Generator reference-current loop gain margin | at least 10 | 24.362 | dB | fast_hot | 24.362 | 33.006 | met on the schematic |
| VDDH at 90% to CLK settled within 1% of its period, code 0 | at most 20 | 4.214 | us | slow_cold | 1.888 | 4.214 | met on the schematic |
| Model frequency against the whole transistor circuit at -40, 27 and 125 C | at most 0.3 | 0.1204 | % | slow_cold | 0.0424 | 0.1204 | met on the schematic |
| Highest VDD12 while VDDH ramps from 0 (5 us with VBG present or following VDDH, 1 ms), 0.5 mA load | at most 1.32 | 1.1999 | V | tt | 1.199 | 1.1999 | met on the schematic |
| VDD12 after the power-up ramps | at least 1.17, at most 1.23 | 1.199 | V | slow_cold | 1.199 | 1.2002 | met on the schematic |
| Highest VDD12 while VDDH ramps from 0 in 5 us with VBG present, 20 uA load | at most 1.32 | 1.2002 | V | fast_hot | 1.1993 | 1.2002 | met on the schematic |
| VDD12 change over VDDH 3.0 to 3.6 V, lightest and heaviest load | at most 2 | 0.38321 | mV/V | fast_hot | 0.01111 | 0.38321 | met on the schematic |
| Generator reference current after the bias core is released from its zero-current state, VDD12 steady | at least 10 | 12.257 | uA | fast_hot | 12.257 | 13.3 | met on the schematic |
| Highest VDD12 of the whole macro while VDDH ramps from 0 in 5 us | at most 1.32 | 1.2013 | V | fast_hot | 1.2004 | 1.2013 | met on the schematic |
| Generator reference current after a 1 ms VDDH ramp of the bias core without the ring | at least 10 | 12.257 | uA | fast_hot | 12.257 | 13.3 | met on the schematic |
| VDD12 at the end of the 1 ms ramp of the bias core | at least 1.17, at most 1.23 | 1.1991 | V | slow_cold | 1.1991 | 1.1995 | met on the schematic |
| Largest step of the DAC's ratio I_REF / I_COMP between neighbouring codes, inside the bias core | at most 0.55 | 0.48031 | % | fast_hot | 0.4801 | 0.48031 | met on the schematic |
| Smallest step of I_REF / V_SW between neighbouring codes, code 63 to 64 included, inside the bias core | at least 0.2 | 0.37696 | % | slow_cold | 0.37696 | 0.43958 | met on the schematic |
| Largest step of the DAC's ratio I_REF / I_COMP between neighbouring codes, every one of 5 mismatch samples | at most 0.6 | 0.49102 | % | tt sample 5 | 0.4803 | 0.49102 | met on the schematic |
| Step of f from the trimmed code to the next code up, 27 C and 3.3 V | at least 0.2, at most 0.55 | 0.5214 | % | tt | 0.4242 | 0.5214 | met on the schematic |
| Step of f from the trimmed code to the next code down, 27 C and 3.3 V | at least 0.2, at most 0.55 | 0.5066 | % | fast_hot | 0.397 | 0.5066 | met on the schematic |
| Largest differential nonlinearity of the trim DAC | at most 0.5 | 0.10656 | LSB | fast_hot | 0.071759 | 0.10656 | met on the schematic |
| I_REF rises at every code of the trim DAC (1 when it does) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Deviation over -40 to 125 C after trim, real-number model on block runs, typical | at most 1 | 0.2617 | % | tt | 0.2617 | 0.2617 | met on the schematic |
| Deviation over -40 to 125 C after trim, real-number model on block runs, typical, against the fit's target | at most 0.4 | 0.2617 | % | tt | 0.2617 | 0.2617 | met on the schematic |
| Whole-macro frequency at the clock bench's step limit against 0.1 ns and reltol 1e-5, tt, code 64, 3.3 V, -40 and 125 C | at most 0.01 | 0.0068 | % | tt | 0.0068 | 0.0068 | met on the schematic |
