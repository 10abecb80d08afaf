| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain stage loop phase margin | at least 60 | 84.479 | deg | ss_cold vdd=3.6 | 84.479 | 84.479 | met on the schematic |
