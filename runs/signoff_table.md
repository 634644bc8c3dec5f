# Sign-off table of the CI run

This table was written by `signoff run signoff/junctionref.toml`, run by `.ci/run` on a clean clone of revision 8d7cd86 with an empty HOME (verdict SIGNOFF OPEN, every open item on `signoff/pending`, wall time 916 s). It is copied unchanged from `build/signoff/junctionref/spec/table.md` of that run. Mismatch draws follow the netlist, so a later change of a cell or a deck moves the seeded figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp (transistors) | at most 100 | 68.27 | us | slow_cold | 64.065 | 68.27 | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state (transistors) | at most 100 | 25.912 | us | tt | 8.9969 | 25.912 | met |
| Supply current after calibration, including both bias outputs (transistors) | at most 100 | 61.5 | uA | tt | 61.5 | 61.5 | met on the schematic |
| Bias output current, each output (transistors) | at least 4.75, at most 5.25 | 5.0984 | uA | tt | 5.0984 | 5.0984 | met on the schematic |
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.56508 | mV | fast_hot sample 9 | 0.0003335 | 0.56508 | met on the schematic |
| Amplifier offset before calibration, at mid code (schematic) | no limit | -2.4557 | mV | tt sample 1 | -4.7834 | 3.6033 | measured on the schematic (stretch) |
| Input pair offset, standard deviation (schematic) | at most 4 | 1.7251 | mV | tt, sigma of 20 samples | 1.7251 | 1.7251 | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point (transistors) | at least 16 | 20.078 | mV | tt | 20.078 | 22.61 | met on the schematic |
| VREF at 27 C after calibration at 27 C (schematic) | at least 1.14, at most 1.26 | 1.2333 | V | tt | 1.2333 | 1.2333 | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C (schematic) | at least 1.14 | 1.2139 | V | slow_cold sample 12 | 1.2139 | 1.2476 | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C (schematic) | at most 1.26 | 1.2532 | V | fast_hot sample 15 | 1.2191 | 1.2532 | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C (extracted core) | at most 75 | 28.206 | ppm/C | fast_hot | 23.709 | 28.206 | met |
| Box-method tempco over 20 mismatch seeds (extracted core) | at most 60 | 51.961 | ppm/C | tt sample 4 | 21.854 | 51.961 | met (stretch) |
| DC PSRR (transistors) | at least 40 | 56.061 | dB | slow_cold | 56.061 | 62.051 | met on the schematic |
| DC PSRR at typical (transistors) | at least 50 | 62.051 | dB | tt | 62.051 | 62.051 | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF (transistors) | at least 50 | 75.125 | deg | fast_hot cload=10p | 75.125 | 79.544 | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C (model) | at most 1 | 0.4267 | mV | fast_hot | 0.1179 | 0.4267 | met on the schematic |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench around the model, cases run | at least 64 | 263 |  | tt | 263 | 263 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed controller, DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 796.25 | ns | tt | 796.25 | 796.25 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1245 | ns | tt | 0.1245 | 0.1245 | met |
| supply_ok first rises this long after the supply passes 1.44 V on the 1 us ramp, so that the controller leaves reset at a working logic supply (transistors) | at least 0 | 3140 | ns | fast_hot | 3140 | 6429.3 | met on the schematic |
| Gain from amplifier offset to VREF, closed loop at codes 24 and 40 (transistors) | no limit | 9.9326 |  | tt | 9.923 | 9.9428 | measured on the schematic (stretch) |
| Supply current after calibration, including both bias outputs, at every corner (transistors) | no limit | 61.5 | uA | tt | 44.683 | 87.707 | measured on the schematic (stretch) |
| Bias output current, each output, at every corner (transistors) | no limit | 5.0984 | uA | tt | 3.5744 | 7.5195 | measured on the schematic (stretch) |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 1.4879e-11 | % | tt | 0 | 1.4879e-11 | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0.0017763 | % | slow_cold | 0.00043459 | 0.0017763 | met on the schematic |
| Amplifier offset before calibration at mid code, standard deviation over the seeds (transistors) | no limit | 2.0483 | mV | tt, sigma of 20 samples | 2.0361 | 2.1524 | measured on the schematic (stretch) |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off (transistors) | at least 10 | 14.522 | us | tt | 14.522 | 87.122 | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone (transistors) | at least 2 | 8.0801 | us | fast_hot | 8.0801 | 12.898 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp (transistors) | at most 100 | 68.505 | us | slow_cold vdd=1.62 | 63.505 | 68.505 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration (transistors) | at most 1 | 0.50663 | mV | slow_cold vdd=1.62 | 0.032063 | 0.50663 | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro (transistors) | at most 1.62 | 1.5615 | V | tt | 1.5536 | 1.5615 | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp (transistors) | at least 20 | 52.513 | mV | fast_hot | 52.513 | 54.319 | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp (transistors) | at least 0 | 200.27 | mV | fast_hot | 200.27 | 228.03 | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp (schematic) | at most 1.62 | 1.5801 | V | tt sample 2 | 1.5388 | 1.5801 | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest (schematic) | at most 1.62 | 1.5812 | V | tt temp=125 sample 2 | 1.5356 | 1.5812 | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot (schematic) | at least 1.45 | 1.4909 | V | tt sample 13 | 1.4909 | 1.5312 | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp (schematic) | at least 20 | 47.105 | mV | fast_hot | 47.105 | 48.954 | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The same run printed the goal figure vref_spread_pct = 1.6193 (the largest distance of a seeded VREF from the typical VREF, in percent, against 3) and the core's area bgr_core.area_um2 = 14587.
