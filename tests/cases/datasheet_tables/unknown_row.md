Written from the CI run of revision 1234abc.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Something no rule knows (transistors) | at most 1 | 0.5 | mV | tt | 0.5 | 0.5 | met |
