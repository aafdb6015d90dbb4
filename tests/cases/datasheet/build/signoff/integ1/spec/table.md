| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain, drawn | at least 60 | 66.902 | dB | ss_hot | 66.902 | 67.7 | met |
