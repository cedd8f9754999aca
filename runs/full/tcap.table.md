| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| capacitance on TC of the drawn cell against the schematic's cap_cmim 17 x 17 um at the same corner | at most 2 | 0.90926 | % | fast | 0.74527 | 0.90926 | met |
