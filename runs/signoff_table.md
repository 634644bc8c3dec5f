# Sign-off table of the CI run

This table was written by `signoff run signoff/junctionref.toml`, run by `.ci/run` on a clean clone of revision 19a8edf with an empty HOME (verdict SIGNOFF OPEN, every open item on `signoff/pending`, wall time 758 s). It is copied unchanged from `build/signoff/junctionref/spec/table.md` of that run. Mismatch draws follow the netlist, so a later change of a cell or a deck moves the seeded figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp (transistors) | at most 100 | 67.354 | us | slow_cold | 64.104 | 67.354 | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state (transistors) | at most 100 | 26.234 | us | tt | 9.181 | 26.234 | met |
| Supply current after calibration, including both bias outputs (transistors) | at most 100 | 61.659 | uA | tt | 61.659 | 61.659 | met on the schematic |
| Bias output current, each output (transistors) | at least 4.75, at most 5.25 | 5.0972 | uA | tt | 5.0972 | 5.0972 | met on the schematic |
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.56462 | mV | fast_hot sample 9 | 0.0014094 | 0.56462 | met on the schematic |
| Amplifier offset before calibration, at mid code (schematic) | no limit | -2.4561 | mV | tt sample 1 | -4.8005 | 3.0036 | measured on the schematic (stretch) |
| Input pair offset, standard deviation (schematic) | at most 4 | 1.9221 | mV | tt, sigma of 20 samples | 1.9221 | 1.9221 | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point (transistors) | at least 16 | 21.335 | mV | tt | 21.335 | 23.013 | met on the schematic |
| VREF at 27 C after calibration at 27 C (schematic) | at least 1.14, at most 1.26 | 1.2331 | V | tt | 1.2331 | 1.2331 | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C (schematic) | at least 1.14 | 1.2132 | V | fast_hot sample 8 | 1.2132 | 1.2455 | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C (schematic) | at most 1.26 | 1.2557 | V | tt sample 15 | 1.2192 | 1.2557 | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C (extracted core) | at most 75 | 29.666 | ppm/C | fast_hot | 24.743 | 29.666 | met |
| Box-method tempco over 20 mismatch seeds (extracted core) | at most 60 | 62.797 | ppm/C | tt sample 6 | 13.076 | 62.797 | missed (stretch) |
| DC PSRR (transistors) | at least 40 | 56.183 | dB | slow_cold | 56.183 | 62.326 | met on the schematic |
| DC PSRR at typical (transistors) | at least 50 | 62.326 | dB | tt | 62.326 | 62.326 | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF (transistors) | at least 50 | 75.086 | deg | fast_hot cload=10p | 75.086 | 79.525 | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C (model) | at most 1 |  | mV |  |  |  | not measured |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench around the model, cases run | at least 64 | 263 |  | tt | 263 | 263 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed controller, DRC and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 7.4393e-12 | % | tt | 0 | 7.4393e-12 | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0.0017122 | % | slow_cold | 0.00038587 | 0.0017122 | met on the schematic |
| Amplifier offset before calibration at mid code, standard deviation over the seeds (transistors) | no limit | 2.025 | mV | tt, sigma of 20 samples | 2.025 | 2.0559 | measured on the schematic (stretch) |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off (transistors) | at least 10 | 14.213 | us | tt | 14.213 | 86.691 | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone (transistors) | at least 2 | 8.2535 | us | fast_hot | 8.2535 | 12.664 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp (transistors) | at most 100 | 67.506 | us | tt vdd=1.62 | 64.506 | 67.506 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration (transistors) | at most 1 | 0.8418 | mV | slow_cold vdd=1.62 | 0.0005516 | 0.8418 | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro (transistors) | at most 1.62 | 1.5595 | V | tt | 1.5522 | 1.5595 | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp (transistors) | at least 20 | 45.375 | mV | slow_cold | 45.375 | 47.459 | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp (transistors) | at least 0 | 155.29 | mV | fast_hot | 155.29 | 219.1 | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp (schematic) | at most 1.62 | 1.581 | V | tt sample 2 | 1.5419 | 1.581 | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest (schematic) | at most 1.62 | 1.5823 | V | tt temp=125 sample 2 | 1.5401 | 1.5823 | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot (schematic) | at least 1.45 | 1.4974 | V | tt sample 1 | 1.4974 | 1.5361 | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp (schematic) | at least 20 | 42.357 | mV | slow_cold | 42.357 | 44.755 | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The same run printed the goal figure vref_spread_pct = 1.8319 (the largest distance of a seeded VREF from the typical VREF, in percent, against 3) and the core's area bgr_core.area_um2 = 14587.
