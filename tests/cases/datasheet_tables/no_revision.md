| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.5 | mV | tt | 0.5 | 0.5 | met |
