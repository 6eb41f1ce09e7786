| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance | at least 60 | 64.27 | dBOhm | fast_cold | 64.27 | 66.1 | met on the schematic |
| dark output offset before trim | no limit | 12.5 | mV | typ sample 1 | -35.123 | 49.812 | measured |
