| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest model frequency error against the transistors at 0, 0.6 and 1.1 V, committed set of each corner | at most 3 | 4.4084 | % | slow vdd=3.0 | 1.8311 | 4.4084 | missed on the schematic |
