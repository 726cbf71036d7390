| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at maximum magnitude, 26 to 43 GHz, into 50 ohm, extracted array | at least 10 | 15.19 | dB | slow_cold | 15.19 | 20.12 | met on the schematic |
| S11, 26 to 43 GHz, with pad and test capacitor | at most -7 | -9.745 | dB | fast_devices_slow_passives | -13.55 | -9.745 | met on the schematic |
| Smallest stability factor mu, 1 to 100 GHz, maximum magnitude | at least 1 | 1.066 |  | passives_fast | 1.066 | 1.116 | met on the schematic |
