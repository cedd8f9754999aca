| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PD rising to OUT falling through VDD/2, PD raised 15 ns into a high pulse at Vctl = 1.8 V | at most 10 | 3.27 | ns | slow | 2.483 | 3.27 | met on the schematic |
| highest OUT from 20 ns after PD rises to the end of the run at 2.4 us | at most 0.1 | 1.636e-07 | V | fast | 1.3013e-12 | 1.636e-07 | met on the schematic |
