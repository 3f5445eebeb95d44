| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine_met | at least 100.014 | 100.01 | mV | tt | 100.01 | 100.01 | met on the schematic |
| fine_missed | at least 100.006 | 100.01 | mV | tt | 100.01 | 100.01 | missed on the schematic |
