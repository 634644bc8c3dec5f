# Sign-off table of the CI run

This table was written by `signoff run signoff/junctionref.toml`, run by `.ci/run` on a clean clone of revision e99f335 beside the shared folder, with an empty HOME (verdict SIGNOFF PASS, wall time 970 s, user time 97.5 min on 8 cores). It is copied unchanged from `build/signoff/junctionref/spec/table.md` of that run. Mismatch draws follow the netlist, so a later change of a cell or a deck moves the seeded figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp (transistors) | at most 100 | 80.506 | us | slow_cold | 74.506 | 80.506 | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state (transistors) | at most 100 | 21.717 | us | tt | 9.4508 | 21.717 | met |
| Supply current after calibration, including both bias outputs (transistors) | at most 100 | 61.886 | uA | tt | 61.886 | 61.886 | met on the schematic |
| Bias output current, each output (transistors) | at least 4.75, at most 5.25 | 5.1581 | uA | tt | 5.1581 | 5.1581 | met on the schematic |
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.54592 | mV | fast_hot sample 10 | 0.0011265 | 0.54592 | met on the schematic |
| Amplifier offset before calibration, at mid code (schematic) | no limit | -4.3209 | mV | tt sample 1 | -4.3209 | 4.0672 | measured on the schematic (stretch) |
| Input pair offset, standard deviation (schematic) | at most 4 | 1.9151 | mV | tt, sigma of 20 samples | 1.9151 | 1.9151 | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point (transistors) | at least 16 | 19.984 | mV | tt | 19.984 | 21.901 | met on the schematic |
| VREF at 27 C after calibration at 27 C (schematic) | at least 1.14, at most 1.26 | 1.1999 | V | tt | 1.1999 | 1.1999 | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C (schematic) | at least 1.14 | 1.1814 | V | fast_hot sample 7 | 1.1814 | 1.2117 | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C (schematic) | at most 1.26 | 1.2165 | V | slow_cold sample 4 | 1.184 | 1.2165 | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C (extracted core) | at most 75 | 7.5427 | ppm/C | fast_hot | 3.0383 | 7.5427 | met |
| Box-method tempco over 20 mismatch seeds (extracted core) | at most 60 | 27.474 | ppm/C | tt sample 12 | 4.2601 | 27.474 | met (stretch) |
| DC PSRR (transistors) | at least 40 | 66.322 | dB | slow_cold | 66.322 | 70.759 | met on the schematic |
| DC PSRR at typical (transistors) | at least 50 | 70.759 | dB | tt | 70.759 | 70.759 | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF (transistors) | at least 50 | 65.223 | deg | fast_hot cload=10p | 65.223 | 68.367 | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C (model) | at most 1 | 0.0888 | mV | fast_hot | 0.0847 | 0.0888 | met on the schematic |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench around the model, cases run | at least 64 | 263 |  | tt | 263 | 263 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed controller, DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 796.12 | ns | tt | 796.12 | 796.12 | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1084 | ns | tt | 0.1084 | 0.1084 | met |
| VREF when done rises less its final value, magnitude, from a 1 us supply ramp (transistors) | at most 2 | 0.00194 | mV | slow_cold | 2.45e-05 | 0.00194 | met on the schematic |
| supply_ok first stands above half the supply this long after the supply passes 1.44 V on the 1 us ramp, every sample counted, so that the controller leaves reset at a working logic supply (transistors) | at least 0 | 3060.1 | ns | fast_hot | 3060.1 | 8129.6 | met on the schematic |
| Box-method tempco with the curvature correction, calibrated at 27 C (extracted core) | at most 10 | 3.0383 | ppm/C | tt | 3.0383 | 3.0383 | met |
| Box-method tempco with the curvature correction, calibrated at 27 C (extracted core) | at most 15 | 7.5427 | ppm/C | fast_hot | 4.3436 | 7.5427 | met |
| Box-method tempco with the curvature correction over 20 mismatch seeds at every corner, printed against its 40 ppm/C target (extracted core) | at most 40 | 33.931 | ppm/C | fast_hot sample 4 | 2.6193 | 33.931 | met (stretch) |
| VREF's output impedance at 10 Hz, mid code, so a load beyond MOS gates moves VREF by this much per microampere (transistors) | no limit | 97.54 | kOhm | tt | 88.386 | 107.42 | measured on the schematic (stretch) |
| Gain from amplifier offset to VREF, closed loop at codes 24 and 40 (transistors) | no limit | 9.2536 |  | tt | 9.1967 | 9.2738 | measured on the schematic (stretch) |
| Controller's supply current at 1.8 V while it runs, typical Liberty corner, the power report's default activity (routed controller netlist) | no limit | 1.897 | uA | tt | 1.897 | 1.897 | measured (stretch) |
| Controller's leakage current at 1.8 V, typical Liberty corner; once done has stopped its clock the controller draws this and the clock gate's own input current (routed controller netlist) | no limit | 0.74477 | nA | tt | 0.74477 | 0.74477 | measured (stretch) |
| Supply current after calibration, including both bias outputs, at every corner (transistors) | no limit | 61.886 | uA | tt | 44.983 | 88.617 | measured on the schematic (stretch) |
| Bias output current, each output, at every corner (transistors) | no limit | 5.1581 | uA | tt | 3.6052 | 7.6816 | measured on the schematic (stretch) |
| Largest change of each bias output's current from its value at a pin voltage of 1.0 V, over pin voltages from 0.35 V to the supply, at mid code (transistors) | at most 1 | 0.19224 | % | fast_hot | 0.11552 | 0.19224 | met on the schematic |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 1.4879e-11 | % | tt | 0 | 1.4879e-11 | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0.0014007 | % | slow_cold | 0.00034827 | 0.0014007 | met on the schematic |
| Amplifier offset before calibration at mid code, standard deviation over the seeds (transistors) | no limit | 2.1572 | mV | tt, sigma of 20 samples | 2.1337 | 2.331 | measured on the schematic (stretch) |
| VREF when done rises less its final value, magnitude, over the seeds (transistors) | at most 2 | 0.0025035 | mV | slow_cold sample 3 | 1.2106e-05 | 0.0025035 | met on the schematic |
| Start-up from VREF held near 1.6 V by about twice the nominal bank current, the slowest state to leave: VREF settled within 1.14 to 1.26 V after the hold lets go (transistors) | at most 100 | 30.942 | us | tt | 8.8734 | 30.942 | met |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off (transistors) | at least 10 | 30.169 | us | fast_hot | 30.169 | 94.49 | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone (transistors) | at least 2 | 10.836 | us | tt | 10.836 | 13.02 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp (transistors) | at most 100 | 81.506 | us | slow_cold vdd=1.62 | 74.506 | 81.506 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: VREF when done rises less its final value, magnitude (transistors) | at most 2 | 0.0036541 | mV | tt vdd=1.62 | 0.00013272 | 0.0036541 | met |
| Power-up at 1.62 V with +16 and -16 mV injected: sense level of core_ok's high-current edge over the sense's peak after the first hold (transistors) | at least 1.4 | 2.0941 |  | fast_hot vdd=1.62 | 2.0941 | 3.9581 | met |
| Power-up to a steady 1.57 V, just above the supply detector's rising trip, with +16 and -16 mV injected: done after the start of the 1 us ramp (transistors) | at most 100 | 81.506 | us | slow_cold vdd=1.57 | 74.506 | 81.506 | met |
| Power-up to a steady 1.57 V with +16 and -16 mV injected: residual offset after calibration (transistors) | at most 1 | 0.43402 | mV | tt vdd=1.57 | 0.09385 | 0.43402 | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration (transistors) | at most 1 | 0.791 | mV | slow_cold vdd=1.62 | 0.040427 | 0.791 | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro (transistors) | at most 1.62 | 1.5616 | V | tt | 1.5536 | 1.5616 | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp (transistors) | at least 20 | 52.508 | mV | fast_hot | 52.508 | 54.347 | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp (transistors) | at least 0 | 204.17 | mV | slow_cold | 204.17 | 261.71 | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp (schematic) | at most 1.62 | 1.5801 | V | tt sample 2 | 1.5388 | 1.5801 | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest (schematic) | at most 1.62 | 1.5812 | V | tt temp=125 sample 2 | 1.5356 | 1.5812 | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot (schematic) | at least 1.45 | 1.4909 | V | tt sample 13 | 1.4909 | 1.5312 | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp (schematic) | at least 20 | 47.105 | mV | fast_hot | 47.105 | 48.954 | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest less smallest x - y from -40 to 125 C at mid code, closed loop, hold and short low, each temperature powered up on its own and read 45 to 60 us in (extracted core) | at most 0.1 | 0.06465 | mV | fast_hot | 0.042787 | 0.06465 | met |

The same run printed the goal figure vref_spread_pct = 1.542 (the largest distance of a seeded VREF from the typical VREF, in percent, against 3) and the core's area bgr_core.area_um2 = 24207 (signoff/core.toml of the same run).
