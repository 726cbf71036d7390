| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1 dB compression point of the model at maximum magnitude, 35 GHz | at least -30 | -25.92 | dBm | fast_cold | -25.92 | -20.33 | met on the schematic |
