| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth with the extracted core | at least 7 | 8.0247 | GHz | slow_hot | 8.0247 | 11.312 | met |
