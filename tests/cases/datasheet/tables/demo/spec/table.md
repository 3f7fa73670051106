| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Monotonic, \|DNL\| over all 1024 codes | at most 0.8 |  | LSB |  |  |  | not measured |
| Full-scale ratio at both ends of VDDA | at least 98, at most 102 | 101.5 |  | ss_1v62_m40 vdd=1.98 | 98.9 | 101.5 | met on the schematic |
| Decoder bench mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
