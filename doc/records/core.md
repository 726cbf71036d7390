| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong decisions of the sampler, comparator and logic at 10 MHz with a 5 mV reading, a 0.65 mV null and the detector's output noise | at most 0 | 0 |  | slow_hot sample 1 | 0 | 0 | met on the schematic |
