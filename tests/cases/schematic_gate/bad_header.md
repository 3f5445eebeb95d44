| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| hold static noise margin, rotated-axis butterfly, WL low | at least 300 | 499.12 | mV | sf temp=-40 vdd=1.4 | 499.12 | 612.4 | met on the schematic |
