| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst share of the tc triangle lost at the start of a charging or discharging ramp, whole VCO at Vctl = 2.4 V | at most 10 | 2.5337 | % | slow | 2.2534 | 2.5337 | met |
