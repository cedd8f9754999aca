| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Schmitt hysteresis as a share of VDD, upper minus lower threshold on a slow triangle at IN, loaded by the chain's first inverter | at least 0.48, at most 0.56 | 0.48903 |  | fast vdd=3.0 | 0.48903 | 0.53927 | met |
