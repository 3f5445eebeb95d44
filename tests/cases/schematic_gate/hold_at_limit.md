| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, rotated-axis butterfly, WL low | at least 300 | 300 | mV | sf temp=-40 vdd=1.4 | 300 | 612.4 | met on the schematic |
| read static noise margin, rotated-axis butterfly, WL and both bitlines at VDD | at least 100 | 235.07 | mV | sf temp=125 vdd=1.4 | 235.07 | 402.9 | met on the schematic |
