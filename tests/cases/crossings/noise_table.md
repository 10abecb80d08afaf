| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output noise, 100 Hz to 10 MHz, 100 nA in both pixels (.noise estimate) | at most 1.5 | 1.2334 | mV | ss_bcs | 1.2334 | 1.2334 | met on the schematic |
| Output noise, 100 Hz to 10 MHz, 100 nA in both pixels (stretch) | at most 1.2 | 1.2334 | mV | ss_bcs | 1.2334 | 1.2334 | missed on the schematic (stretch) |
