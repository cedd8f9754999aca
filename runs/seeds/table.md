| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at Vctl = 1.2 V in 100 mismatch samples | at most 0.8 | 0.4669 | MHz | tt sample 70088 | 0.30498 | 0.4669 | met on the schematic |
| duty cycle at Vctl = 1.2 V in 100 mismatch samples | at least 40, at most 60 | 54.601 | % | tt sample 70049 | 48.137 | 54.601 | met on the schematic |
