| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Monotonic, \|DNL\| over all 1024 codes | at most 0.8 | 0.31 | LSB | ss_1v62_m40 | 0.25 | 0.31 | met on the schematic |
| Full-scale ratio at both ends of VDDA | at least 98, at most 102 |  |  |  |  |  | not measured |
| Coarse ramp \|INL\| over 64 codes | at most 1.5 | 0.1353 | LSB | tt | 0.1353 | 0.1353 | met on the schematic |
| Source gate bias VBP | at least 0.2 | 0.2558 | V | ss_1v62_m40 | 0.2558 | 0.2667 | met on the schematic |
