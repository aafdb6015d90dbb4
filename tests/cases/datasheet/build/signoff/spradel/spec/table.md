| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain (extracted) | at least 60 | 66.902 | dB | ss_hot | 66.902 | 67.7 | met on the schematic |
| Peak SNDR (model) | at least 68 |  | dB |  |  |  | not measured |
| Switch on-resistance | at most 300 | 320.5 | Ohm | ss_hot | 92.1 | 320.5 | missed on the schematic |
| Comparator threshold | at least 345, at most 375 | 372 | mV | tt | 358 | 372 | met on the schematic |
| Switch on-resistance, stretch | at most 100 | 320.5 | Ohm | ss_hot | 92.1 | 320.5 | missed on the schematic (stretch) |
