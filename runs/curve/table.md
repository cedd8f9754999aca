| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest drop of frequency from one point to the next, 0 V to VDD | at most 0 | 0 | MHz | tt | 0 | 0 | met on the schematic |
