| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at Vctl = 1.2 V in 100 mismatch samples | at most 0.8 | 0.48365 | MHz | tt sample 70044 | 0.31527 | 0.48365 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 100 mismatch samples | at least 40, at most 60 | 54.597 | % | tt sample 70007 | 48.156 | 54.597 | met on the schematic |
