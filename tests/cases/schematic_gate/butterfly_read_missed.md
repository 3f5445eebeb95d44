| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, rotated-axis butterfly, WL low | at least 300 | 499.12 | mV | sf temp=-40 vdd=1.4 | 499.12 | 612.4 | met on the schematic |
| read static noise margin, rotated-axis butterfly, WL and both bitlines at VDD | at least 100 | 95.31 | mV | sf temp=125 vdd=1.4 | 95.31 | 388.6 | missed on the schematic |
