| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, rotated-axis butterfly, WL low | at least 300 | 499.12 | mV | sf temp=-40 vdd=1.4 | 499.12 | 612.4 | met on the schematic |
| read static noise margin, rotated-axis butterfly, WL and both bitlines at VDD | at least 100 | 235.07 | mV | sf temp=125 vdd=1.4 | 235.07 | 402.9 | met on the schematic |
| bitline level at which the cell flips with WL at VDD | at least 250 | 422.5 | mV | fs temp=125 vdd=1.4 | 422.5 | 601.2 | met on the schematic |
| bitline current of a read with WL and bitlines at VDD | at least 10 | 61.04 | uA | ss temp=125 vdd=1.4 | 61.04 | 61.04 | met on the schematic |
| standby current from VDD and both bitlines, WL low, worse stored state | at most 200 | 200.01 | nA | ff temp=125 vdd=1.95 | 200.01 | 200.01 | missed on the schematic |
| read current of the low-Vt-access cell above its standard-Vt twin | at least 25 | 15.3 | % | tt temp=125 vdd=1.8 | 15.3 | 27.4 | missed on the schematic (stretch) |
