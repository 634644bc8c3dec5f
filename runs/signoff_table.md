# Sign-off table of the CI run

This table was written by `signoff run signoff/junctionref.toml`, run by `.ci/run` on a clean clone of revision f782b31 with an empty HOME (verdict SIGNOFF OPEN, every open item on `signoff/pending`, wall time 959 s). It is copied unchanged from `build/signoff/junctionref/spec/table.md` of that run. Mismatch draws follow the netlist, so a later change of a cell or a deck moves the seeded figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp (transistors) | at most 100 | 68.477 | us | slow_cold | 65.109 | 68.477 | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state (transistors) | at most 100 | 26.258 | us | tt | 9.2341 | 26.258 | met |
| Supply current after calibration, including both bias outputs (transistors) | at most 100 | 61.947 | uA | tt | 61.947 | 61.947 | met on the schematic |
| Bias output current, each output (transistors) | at least 4.75, at most 5.25 | 5.1289 | uA | tt | 5.1289 | 5.1289 | met on the schematic |
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.44649 | mV | slow_cold sample 9 | 0.010011 | 0.44649 | met on the schematic |
| Amplifier offset before calibration, at mid code (schematic) | no limit | -2.821 | mV | tt sample 1 | -5.1188 | 2.7343 | measured on the schematic (stretch) |
| Input pair offset, standard deviation (schematic) | at most 4 | 2.0829 | mV | tt, sigma of 20 samples | 2.0829 | 2.0829 | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point (transistors) | at least 16 | 21.313 | mV | tt | 21.313 | 23.012 | met on the schematic |
| VREF at 27 C after calibration at 27 C (schematic) | at least 1.14, at most 1.26 | 1.2365 | V | tt | 1.2365 | 1.2365 | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C (schematic) | at least 1.14 | 1.212 | V | slow_cold sample 5 | 1.212 | 1.2393 | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C (schematic) | at most 1.26 | 1.2483 | V | tt sample 14 | 1.2168 | 1.2483 | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C (extracted core) | at most 75 | 27.483 | ppm/C | fast_hot | 23.09 | 27.483 | met |
| Box-method tempco over 20 mismatch seeds (extracted core) | at most 60 | 63.91 | ppm/C | tt sample 6 | 12.982 | 63.91 | missed (stretch) |
| DC PSRR (transistors) | at least 40 | 54.875 | dB | slow_cold | 54.875 | 60.352 | met on the schematic |
| DC PSRR at typical (transistors) | at least 50 | 60.352 | dB | tt | 60.352 | 60.352 | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF (transistors) | at least 50 | 75.042 | deg | fast_hot cload=10p | 75.042 | 79.517 | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C (model) | at most 1 |  | mV |  |  |  | not measured |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench around the model, cases run | at least 64 | 263 |  | tt | 263 | 263 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed controller, DRC and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 1.4879e-11 | % | tt | 0 | 1.4879e-11 | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0.0028264 | % | slow_cold | 0.00061655 | 0.0028264 | met on the schematic |
| Amplifier offset before calibration at mid code, standard deviation over the seeds (schematic) | no limit | 2.027 | mV | tt, sigma of 20 samples | 2.0263 | 2.0577 | measured on the schematic (stretch) |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off (transistors) | at least 10 | 14.304 | us | tt | 14.304 | 87.163 | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone (transistors) | at least 2 | 8.1264 | us | fast_hot | 8.1264 | 12.756 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp (transistors) | at most 100 | 68.506 | us | slow_cold vdd=1.62 | 63.506 | 68.506 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration (transistors) | at most 1 | 0.39499 | mV | slow_cold vdd=1.62 | 0.072238 | 0.39499 | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro (transistors) | at most 1.62 | 1.5594 | V | tt | 1.5521 | 1.5594 | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp (transistors) | at least 20 | 44.863 | mV | slow_cold | 44.863 | 46.998 | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp (transistors) | at least 0 | 151.15 | mV | fast_hot | 151.15 | 215.08 | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp (schematic) | at most 1.62 | 1.5809 | V | tt sample 2 | 1.5418 | 1.5809 | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest (schematic) | at most 1.62 | 1.5822 | V | tt temp=125 sample 2 | 1.54 | 1.5822 | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot (schematic) | at least 1.45 | 1.4975 | V | tt sample 1 | 1.4975 | 1.5362 | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp (schematic) | at least 20 | 42.049 | mV | slow_cold | 42.049 | 44.486 | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
