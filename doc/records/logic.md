| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Failures of the self-checking logic bench at 10 MHz, model fitted at each corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
