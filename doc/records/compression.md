| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression point of the model at maximum magnitude, 35 GHz | at least -30 | -28 | dBm | fast_cold | -28 | -21.94 | met on the schematic |
