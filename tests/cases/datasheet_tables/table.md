# Sign-off table of the CI run

Written from the CI run of revision 1234abc.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.56462 | mV | fast_hot sample 9 | 0.0014094 | 0.56462 | met on the schematic |
| Amplifier offset before calibration, at mid code (schematic) | no limit | -2.4561 | mV | tt sample 1 | -4.8005 | 3.0036 | measured on the schematic (stretch) |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1245 | ns | tt | 0.1245 | 0.1245 | met |
