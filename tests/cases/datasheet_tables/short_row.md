Written from the CI run of revision 1234abc.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.56 | mV |
