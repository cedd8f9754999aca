| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| latest first edge after release of Vctl = 1.2, 1.35, 1.8 and 2.4 V | at most 10 | 4.9788 | us | slow vdd=3.6 | 3.1353 | 4.9788 | met on the schematic |
